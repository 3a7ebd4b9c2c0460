==========================================================================
Sagrin design review table
==========================================================================

Each finding of the plan review (DR-1 to DR-9), the two cases of its second
round, and the review of the first cut (R-1 to R-5), with its failing case,
severity, the fix or the reason for none, the test or run that covers it,
its result and the run that made that result.

Runs named here:

- **sign-off**: ``signoff run signoff/sagrin.toml`` of @RUNDATE@, at the five
  locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and 30 mismatch
  samples at tt, with esd, core, bias and clamp extracted from their drawn
  layouts (capacitance only) and the buffer on its schematic. nfpen is on
  the schematic in both variants, as the specification asks.
- **block runs**: ``signoff run signoff/sagrin_CELL.toml`` for each drawn
  block (DRC, LVS, extraction and the block's own row at tt, ss_hot and
  ff_cold).
- **crossings**: ``signoff sim crossings/sagrin_crossings.toml BENCH --corner
  NAME``, once, outside CI, on the finger-by-finger schematic
  (docs/design-notes.md, "Crossings").
- **zapin breakdown**: a PS-only copy of the ss_hot ``zapin`` deck, run by
  hand in a scratch folder on the finger-by-finger schematic
  (docs/attempts/m1_gate_zap-3.md).

Severity: *serious* would fail a row or damage the chip as used; *moderate*
costs margin or leaves a figure unshown; *minor* is documentation.

.. list-table::
   :header-rows: 1
   :widths: 8 22 8 20 16 20 6

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Result
     - Run
@ROWS@
