==========================================================================
Sagrin design review table
==========================================================================

Each finding of the plan review (DR-1 to DR-9), the two cases of its second
round, and the review of the first cut (R-1 to R-5), with its failing case,
severity, the fix or the reason for none, the test or run that covers it,
its result and the run that made that result. R-6 to R-10 are from the
review of the drawn core, R-11 to R-15 from the review of the
full-capacitance repairs, and D-1 to D-4 from the review of the
differential plan.

Runs named here:

- **sign-off**: ``signoff run signoff/sagrin.toml`` of 2026-12-24 for
  R-1 to R-10 and of 2026-12-25 for R-11 to R-15 (``make
  test`` in a clean clone, as CI runs it), at the five
  locked corners (tt, ss_hot, ss_cold, ff_cold, ff_hot) and 30 mismatch
  samples at tt, with esd, core, bias and clamp extracted from their drawn
  layouts (capacitance only) and the buffer on its schematic. nfpen is on
  the schematic in both variants, as the specification asks.
- **block runs**: ``signoff run signoff/sagrin_CELL.toml`` for each drawn
  block (DRC, LVS, extraction and the block's own row at tt, ss_hot and
  ff_cold).
- **crossings**: ``signoff sim crossings/sagrin_crossings.toml BENCH --corner
  NAME``, once, outside CI, on the same netlist as the sign-off (blocks
  extracted), at the six corners that the locked five leave out
  (docs/design-notes.md, "Crossings").
- **sizing**: ``make params`` (``python3 sizing/match.py --extracted
  build/extracted``) at tt: both variants on the schematic, the chip's
  match on the extracted blocks (cells/match.params).
- **zapin breakdown**: a PS-only copy of the ss_hot ``zapin`` deck, run by
  hand in a scratch folder on the finger-by-finger schematic
  (docs/attempts/m1_gate_zap-3.md).
- **pytest**: ``python3 -m pytest tests`` (part of ``make test``).
- **forms**: ``make forms`` (benches/forms.sp at tt on the schematic's
  operating point), kept as docs/records/forms-tt.txt.
- **differential sign-off**: ``signoff run signoff/sagrin_diff.toml`` of
  2026-12-25, the same five corners and 30 mismatch samples, with esd,
  core, bias2, decap and clamp extracted and the buffer on its
  schematic; nfpen on the schematic in both variants.
- **diff checks**: ``make diff-checks`` (docs/diff_checks.py) at tt, the
  record docs/records/diff-checks-tt.txt.
- **zap runs**: ``signoff sim signoff/sagrin.toml zap zapin --corner
  tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`` of 2026-12-25 (blocks
  extracted), and the scratch runs of docs/attempts/zapin-2.md and -3.md on
  copies of its ss_hot deck and netlist.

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
   * - DR-1 The ESD's noise cost is in gain; the penalty row was missed
     - nfpen at tt with the plan's first shares: penalty 0.7 dB against 0.5 dB
     - serious
     - The penalty is a sizing target: both variants matched by the same procedure; Cex (G1 to S1) lowers the shunt's share of the input capacitance; the later stages' shares kept low (follower 2 mA, Ld at Q 8)
     - ``nfpen`` prints both NFs, both Re{Zi1'} and both variants' noise shares; ``noise`` prints the chip's shares
     - Met: +0.247 dB at tt (NF 1.524 dB with the ESD, 1.277 dB without), limit 0.5, target 0.35. Shares of F - 1, product: M1 0.119, Ld 0.104, L_G 0.080, M2 0.031, M3 0.025, Ls 0.020, R_B 0.008, ESD NMOS 0.008, ESD PMOS 0.004; reference: M1 0.103, L_G 0.079, Ld 0.071, M2 0.028, Ls 0.019, M3 0.018
     - sign-off (nfpen, schematic, both variants)
   * - DR-2 The sizing script left out Cgd; Re{Zi1'} has a ceiling
     - Script cuts from gm and Cgs alone: S11 -7 to -9 dB; an unmatched reference makes the penalty read low; a shunt near 500 fF has no match at all
     - serious
     - Zi1 from AC runs of the whole amplifier (Cgd, cascode, tank), Ls iterated, both variants by one procedure; on the extracted core the ceiling (45.8 ohm) was below 50 ohm, so Cex was added and the chip's match is sized on the extracted blocks
     - sizing; tests/test_match.py (C_P = 0 against gm Ls/Cgs, one step in C_P and a Zi1 with Cgd against hand answers, the ceiling error, the extracted run); ``nfpen`` refuses a reference above -15 dB
     - Chip (mean of the extracted and pre_layout=1 netlists): C_P 216.2 fF, Zi1 144.9 - j191.3 ohm, Ls 2.966 nH, L_G 8.967 nH, Re{Zi1'} 49.78 ohm. Schematic: Ls 1.844 nH, L_G 7.502 nH; reference Ls 1.259 nH, L_G 7.436 nH, S11 -28.5 dB. Tests pass
     - sizing; sign-off (nfpen); pytest
   * - DR-3 VDD is the tank's RF ground behind a 1 nH bond wire
     - Cd to VSS: -9 dB and a bond-wire resonance at 1.1 to 1.6 GHz with Q 35 to 50, a loop that K cannot see
     - serious
     - Cd across Ld (D2 to VDD, in the core); 155 pF decap, 145 pF of it behind about 3 ohm (clamp)
     - ``sp`` prints zvdd_max_ohm (row supply_impedance, at most 5 ohm), mu and S21 with the bond wire shorted; ``func`` prints RFOUT's idle swing
     - ``|Z(VDD)|`` 3.73 ohm at tt, 3.98 ohm worst (ss_hot); S21 with 1 nH and 0 nH 0.18 dB apart at worst (ss_hot); RFOUT idle swing under 1e-6 mV; K at least 16.82, mu at least 1.072. Crossings (before the full-capacitance re-centring): 3.96 ohm, mu 1.066
     - sign-off (sp, func); crossings (sp)
   * - DR-4 The function bench would read a starved M1
     - R_B = 29 kohm with a 100 pF DC block: 17 us to settle; a short settle reads 15 to 50% low
     - serious
     - C_DCB 10 pF (in L_G); ``func`` idles 5 us after the 10 us ramp (8 R_B C_DCB is 4.2 us with wcs passives at -40 C); a starting guess for its operating point
     - ``func`` prints G1's drift before the tone, the current against the operating point and the gain against an AC run at the same bias
     - Gain within 0.10 dB of the AC gain (worst tt), M1's current within 0.002% of the operating point, G1 drift at most 0.004 mV over the last idle microsecond, at all five corners. Crossing ff -40 C bcs: the operating point first came out false (G1 6.8 V, 37 mA); mended with .nodeset (design notes)
     - sign-off (func); crossings (func)
   * - DR-5 The clamp binds at ss_hot and after layout
     - A clamp sized at tt gives 3.2 to 3.5 V at ss_hot; extraction hides 0.2 to 0.5 V of strap drop
     - serious
     - 10 mm hv NMOS (20 units of 50 fingers, drawn); the drawn strap path (0.036 and 0.032 ohm, R-7) in the benches; VDD peak held to 3.0 V at the worst corner (row clamp_budget)
     - ``zap`` on the whole chip, unpowered; the clamp's own row (1 A step on the clamp alone) in its block run
     - Chip, extracted: 1.88 V at tt, 2.08 V at ss_hot (worst), against the 3.0 V clamp_budget and the 3.3 V row. Clamp alone: 1.88 V at tt, 2.08 V at ss_hot, 1.70 V at ff_cold (row 3.0 V)
     - sign-off (zap); block run (sagrin_clamp)
   * - DR-6 Slow MOS was paired with slow passives only
     - ss MOS with bcs passives detunes the tank by +4.7% (2.0 dB of S21); no corner held it
     - serious
     - The locked corners give each MOS extreme both passive extremes; the crossings add six more
     - Every row at the five locked corners in CI; the crossings once
     - Every row met at all five corners but m1_gate_zap (pending); model_s21 at most 0.019 dB. S21 worst 12.33 dB (ss_hot), NF worst 2.054 dB (ss_hot); crossings (before the full-capacitance re-centring): all met but m1_gate_zap, S21 least 12.05 dB
     - sign-off; crossings
   * - DR-7 A positive zap on RFIN stresses M1's thin gate oxide
     - 1.33 A from RFIN to VSS puts 5 to 6 V on a 2.2 nm oxide
     - serious
     - 100 um hv diodes, 10 mm clamp; three attempts recorded (wider diodes, a 20 mm clamp, a boosted clamp driver, best 4.48 V); none adopted
     - ``zapin``: 2 kV HBM in PS, NS, PD, ND with hand high-current diode branches; project row m1_gate_zap at 0.8 of a 4.0 V pulsed breakdown (an estimate)
     - Missed: 4.17 V at tt, 4.61 V at ss_hot (PS) against 3.2 V. On the pending list, 3 of 3, with the series path's bound (R-8)
     - sign-off (zapin); crossings (zapin, 3.91 to 4.71 V)
   * - DR-8 Low-voltage devices sit on the zapped rail
     - M2's drain at 3.3 V with its gate held at 0 V; M3 about 3 V; rated 1.5 V
     - serious
     - C_CAS returns to VDD so G2 follows the rail
     - ``zap`` prints M2's, M3's and M4's peak voltages
     - Worst over the five corners: M2 Vgd 0.046 V, Vds 0.63 V (ss_cold); M3 Vgs and Vds 0.96 V (ff_hot); M4 Vgs 0.028 V, Vds 1.30 V (ss_hot): under 1.5 V, each a project row
     - sign-off (zap); crossings (zap, M4 Vds 1.43 V)
   * - DR-9 The gain budget was low
     - Ld of 3 to 5 nH gives 18 to 26 dB; input P1dB falls to -28 to -36 dBm
     - serious
     - Ld 1.9 nH at Q 8 (1.5 nH before Cex, 1.7 nH before the full-capacitance re-centring); S21 14 to 16 dB at tt
     - ``sp`` at every corner, ``p1db`` at tt
     - S21 14.73 dB at tt, 13.47 dB at ff_cold, 12.33 dB at ss_hot; input P1dB -23.3 dBm at tt (stretch -28 dBm)
     - sign-off (sp, p1db)
   * - Second review: the clamp's trigger may release at 110 ns while half the HBM current flows
     - A short trigger lets the rail rise again in the zap's tail
     - serious
     - Trigger RC 2.2 us (rppd); project row clamp_hold (gate within 10% of the rail for 1 us, PS); clamp_ramp (10 us power-up draws under 1 mA)
     - ``zapin`` records PS to 1.5 us; ``clamp_ramp``
     - Hold 1500 ns (end of record) at four corners, 1395 ns at ff_hot; ramp current 0.025 mA at worst (ss_cold); crossings 1395 to 1500 ns, 0.026 mA
     - sign-off (zapin, clamp_ramp); crossings
   * - Second review: the zap benches keep the supply source connected
     - A source on VDD holds the rail and hides the clamp
     - serious
     - ``zap`` and ``zapin`` have no supply source: VDD floats or returns the zap; project row clamp_fires
     - ``zap``: the clamp's gate must rise above 1 V under the 1 A step
     - Clamp gate 1.47 V at tt, 1.31 V at worst (ff_cold)
     - sign-off (zap)
   * - R-1 The match rests on 40 ohm of gate resistance that no drawn M1 has
     - With M1 and M2 finger by finger and 20% more gate capacitance, the first cut's match gives S11 -8.05 dB at ss_hot with a 120 fF pad
     - serious
     - M1, M2 and M3 one ng=1 instance a finger (cells/fingers.py); M1's gate bus 0.3 ohm from the drawn metal, in the top; Cex; the match sized again on the extracted core (S11 there had moved from -27.8 to -13.1 dB)
     - ``sp`` at every corner and pad on the extracted blocks
     - S11 -11.81 dB at tt, -11.21 dB worst (ff_cold, 80 fF pad) on signoff's netlist; -12.13 dB worst (ss_hot, 120 fF) at pre_layout=1 (R-6)
     - sign-off (sp); crossings (sp)
   * - R-2 The penalty's sign and margin came from the same 40 ohm
     - nfpen, both variants finger by finger: +0.35 dB; M1 alone physical +0.63 dB
     - serious
     - Judged on the finger-by-finger schematic; C_P over the input capacitance lowered with Cex; the design notes' cause corrected (per-instance rgo)
     - ``nfpen`` at tt; both variants' shares
     - +0.247 dB at tt, at or below the 0.35 dB target
     - sign-off (nfpen)
   * - R-3 M1's gate still sees 4.3 to 4.8 V under a PS zap
     - zapin PS at ss_hot: 4.76 V against 3.2 V
     - serious
     - Third attempt: the peak split at ss_hot (junction 1.02 V, diode resistance 1.52 V, straps 0.46 V, clamp 1.76 V, turn-on 0); a boosted clamp driver at the largest part gave 4.48 V, not adopted; the 4.0 V breakdown is an estimate. Unmet, 3 of 3
     - ``zapin`` at every corner
     - Missed: 4.61 V at ss_hot, 4.17 V at tt (extracted, drawn straps)
     - sign-off (zapin); zapin breakdown
   * - R-4 IREF and RFOUT have no ESD protection
     - A 2 kV zap into IREF puts 1.33 A through MB's 6 um drain
     - moderate
     - None in the IP: IREF and RFOUT are on-chip nets (the receiver's bias and the mixer); the README's pin table says which pins are pads and that a bonded IREF or RFOUT needs its own diode pair
     - None (a document)
     - Pin table in the README
     - none
   * - R-5 The review table is not in the file the specification names
     - The findings were in a markdown file elsewhere
     - minor
     - This table; the old file is gone
     - None (a document)
     - Done
     - none
   * - R-6 The match rests on capacitance that the extraction drops
     - signoff's netlist has pre_layout=0 on every rfmode MOS (G1 386 fF, 485 fF at pre_layout=1); restored, the committed match gave S11 -8.73 dB at ss_hot with a 120 fF pad, S21 10.32 dB there, NF 2.10 dB at tt
     - serious
     - M1 25 units (50 fingers), Ld 1.9 nH, Cd 36 um, Ls 2.966 nH and L_G 8.967 nH sized on the mean of Zi1 and C_ESD over signoff's netlist and the same netlist at pre_layout=1 (the latter alone has no root, Re{Zi1'} peaks near 48.5 ohm); the command bench ``fullcap`` runs sp and noise on the pre_layout=1 netlist at every corner and pad
     - Project rows s11_fullcap, s21_fullcap, nf_fullcap, stability_fullcap beside s11, s21, nf, stability; ``fullcap`` also prints G1's and C_ESD's capacitance on both netlists
     - Met on both netlists at every corner and pad. signoff's netlist: S11 -11.21 dB worst (ff_cold, 80 fF), S21 12.33 dB worst (ss_hot), NF 2.054 dB worst (ss_hot), K 16.82. pre_layout=1: S11 -12.13 dB worst (ss_hot, 120 fF), S21 11.59 dB (ss_hot), NF 2.498 dB (ss_hot), K 16.38. G1 412 fF extracted, 520 fF at pre_layout=1; C_ESD 82.3 and 110.1 fF (tt). Targets -11 dB and 11 dB met on both
     - sign-off (sp, noise, fullcap); sizing
   * - R-7 The clamp's drawn metal is more than the benches' strap budget
     - About 0.33 ohm port to port by a hand count against 0.15 ohm a side in zap; VDD 2.42 V and M4's Vds 1.63 V at ss_hot
     - serious
     - Via arrays at every level filling an 8 um plate on each side of every unit, 28 um rails, ports at the row's middle; layout/strap_resistance.py computes the path from the GDS with the kit's sheet and via resistances (0.266 ohm before, 0.068 ohm after) into cells/clamp_straps.params, which zap, zapin and the clamp's block bench include and CI rebuilds
     - ``zap`` at every corner; project rows clamp_budget (3.0 V) and the M2, M3, M4 stress rows (1.5 V); the clamp's block run (DRC, LVS)
     - Path 0.266 ohm before, 0.068 ohm after (0.0357 VDD side, 0.0319 VSS side). VDD 2.08 V worst (ss_hot); M4 Vds 1.30 V, M3 0.96 V, M2 Vds 0.63 V worst: under 1.5 V. Clamp block: zero DRC errors, LVS match
     - sign-off (zap); block run (sagrin_clamp); pytest
   * - R-8 m1_gate_zap is bounded by the diode branch alone
     - zapin PS at ss_hot with the clamp replaced by 1 mohm: 2.91 V at 1.29 A, 0.29 V left under 3.2 V
     - serious
     - None in this design: the row stays unmet (3 of 3); a path that bypasses VDD (diode-triggered SCR) or STI diodes would change the input ESD topology and need pulsed data of the drawn cell
     - ``make zapin-bound`` (zapin at ss_hot, clamp bypassed by 1 mohm), recorded in docs/attempts/m1_gate_zap-bound.md and the pending row
     - PS at ss_hot with the clamp bypassed: 2.91 V with the 0.3 ohm hand strap, 2.59 V with the drawn 0.068 ohm; the row stays unmet (4.61 V at ss_hot), 3 of 3
     - zapin-bound; sign-off (zapin)
   * - R-9 The core does not draw 4 mA
     - func: 3.83 mA at tt, 3.70 mA at ss_hot, 3.51 mA at ss_cold against 4.0 mA
     - moderate
     - M1 25 units of MB's finger pair (was 23); ``func`` prints the core, follower and reference currents against 4.0, 2.0 and 0.2 mA
     - Project row core_current (tt, within 3% of 4.0 mA); ``func`` at every corner
     - Core 4.009 mA at tt (+0.22%), follower 1.997 mA, IREF 0.200 mA; 3.89 mA at ss_hot, 3.67 mA at ss_cold, 4.38 mA at ff_hot; power 7.45 mW at tt
     - sign-off (func)
   * - R-10 ``make`` fails on a fresh clone
     - In a fresh clone every row of ``make``'s table read "not measured": no GDS or extraction had been built
     - moderate
     - ``make`` builds the GDS, the extraction and the merged clamp first, then runs every bench at tt in one ``signoff sim`` (mismatch samples and the model included) and fails if a row is left unmeasured
     - ``make`` in a fresh clone
     - ``make`` in a fresh clone with an empty HOME: exit 0 in 7.4 minutes, all 37 rows measured at tt, m1_gate_zap named as the one miss
     - make, fresh clone

   * - R-11 The schematic and the twin count every finger's edges
     - M1 as 50 instances of ng=1 under rfmode=1: Cgg 327 fF at pre_layout=1 against 245 to 261 fF for its drawn PCells (2 x ng=25); the ESD 85.6 fF per finger at pre_layout=1 against 73.5 fF as its PCells; the match was centred about 40 fF above the drawn devices
     - serious
     - M1, M2 and M3 as their drawn PCells at rfmode=0 (Cgg within 0.1% of the PCells alone), their drawn gate resistance in the top from the core's GDS (layout/gate_resistance.py: 1.468, 5.162 and 3.989 ohm); the drawn-device netlist (layout/merge_fingers.py --drawn) and the bench drawn; the match centred on it (Cex 11 um, Ld 2.2 nH, Cd 33.3 um, Ls 2.564 nH and L_G 7.921 nH as rebuilt from the sources; the 2.575 and 7.929 nH first committed were not rebuilt after the last change); extraction_pre_layout rewritten with the comparison
     - forms record; project rows s11_drawn, s21_drawn, nf_drawn, stability_drawn at every corner and pad beside the locked rows and the fullcap bound; pytest (merge_fingers, gate_resistance, forms)
     - M1 Cgg 245.3 fF in the chosen form, 261.0 fF drawn at rfmode=1, 302.7 fF per finger at pre_layout=1. Drawn devices at tt: S11 -19.44 dB, S21 15.66 dB, NF 1.688 dB against NFmin 1.624 dB; worst S11 -17.22 dB (ff_cold); bound worst S11 -11.96 dB (ss_hot); signoff's G1 512.7 fF against 507.7 fF drawn. nf_penalty 0.2262 dB (schematic). Every RF row met on the three netlists
     - forms; sign-off (sp, noise, drawn, fullcap, nfpen)
   * - R-12 The ESD capacitance row guards the low netlist only
     - c_esd reads 82.45 fF on signoff's netlist while the match was sized with 96.2 fF and the twin reads 110 fF
     - moderate
     - c_esd (at most 90 fF, signoff's netlist) kept; c_esd_drawn on the drawn devices at every corner, at most 107.8 fF (the 98.0 fF the match is centred on plus 10%)
     - Project row c_esd_drawn, every corner
     - C_ESD on the drawn devices 98.0 fF at tt, 99.8 fF at ss_hot, the greatest; c_esd 82.45 fF at tt on signoff's netlist (block run)
     - sign-off (drawn); block run (sagrin_esd)
   * - R-13 The RFIN zap over-stresses the cascode
     - zapin printed M1's gate alone; PS at ss_hot put 1.78 V on M2's Vds; zap had no M1 Vds or Vgd; the strap sat between the pin and the whole chip and the route estimate had left both benches
     - serious
     - zapin prints every lv device's peak Vds, Vgs and Vgd magnitudes and the rail in every mode; zap adds M1's Vds and Vgd; the strap and the route (0.15 ohm a side) on the clamp's side of the pins' nets in both benches and both diode branches. Design: the clamp NMOS 25 mm (was 10 mm) with C_G 96 pF and R_G 40 kohm on its gate (docs/attempts/zapin-1.md and -4.md); with the benches moved, the 10 mm clamp read 2.48 V on M1's Vds and 2.45 V on M4's Vgd in ND at tt, and M2 1.65 V, M3 1.52 V in PS
     - Project rows zapin_m1, zapin_m2, zapin_m3, zapin_m4, zapin_mb, zapin_rail, m1_vds_zap, m1_vgd_zap at every corner; the clamp's block run; pytest (the zap and zapin fixtures)
     - Met at every corner: zapin_m2 (1.48 V worst, ss_hot), zapin_m3 (1.00 V), zapin_mb (0.91 V), zapin_rail (2.07 V), m1_vds_zap (1.42 V), m1_vgd_zap (1.40 V), clamp_ramp (0.18 mA), clamp_hold (1371 ns). Not met after four attempts (signoff/pending): zapin_m1 1.60 V (ND, ss_hot; 1.52 V at ff_hot), zapin_m4 2.33 V (ND, ss_hot; 2.01 V or more at every corner); m1_gate_zap 4.48 V (ss_hot)
     - zap runs; block run (sagrin_clamp); sign-off (zap, zapin)
   * - R-14 A current that cannot miss
     - func's iref_error_pct was 0 by construction and the follower's current was the supply's remainder
     - moderate
     - iref_error_pct removed; func prints IREF's pin voltage, the follower's current as M3's own drain current, and the remainder as the rest of the supply; the datasheet's current table reads them
     - func at every corner; pytest (the func fixture's known branch currents)
     - Follower 1.995 mA at tt from M3's drain current, IREF's pin at 0.598 V; the table of datasheet section 3
     - sign-off (func); pytest
   * - R-15 Lesser points
     - cin.sp held G1 at the tt bias at every corner; the core's block bench typed Ld 1.9 nH; ``make test`` built the model tables in a run of its own before the sign-off's model bench built them again
     - minor
     - cin.sp holds G1, S1, G2, D2, RFIN and VDD at each corner's operating point; the core's block bench takes Ld from the top's sagrin_ld; the model runs in Icarus and Verilator on the tables of the sign-off's model bench (``make model-run``); CI's time before and after stated in the README
     - drawn and fullcap at every corner; block run (sagrin_core); ``bash .ci/run`` in a clean clone
     - G1 478.5 fF at ss_hot and 543.4 fF at ff_cold on the drawn devices at each corner's bias; CI 524 s after, against 1485 to 1592 s in earlier runs (README)
     - sign-off (drawn, fullcap); block run (sagrin_core); CI
   * - R-16 The ground connection is unstated
     - A bond wire on VSS adds to Ls and detunes the match
     - minor
     - Datasheet sections 2, 3 and 11.1 name VSS the down-bonded die paddle
     - none; benches tie VSS to ground
     - not measured
     - none
   * - D-1 The differential figures need the 100 ohm reference
     - −40 dBm on each side and the single-ended formula read 20.4 dB for a sound chip and 14.3 dB for one half dead; a 1:1 balun with 4kT0·50 ohm doubles F − 1
     - serious
     - Every differential figure refers to the 100 ohm differential source: an ideal bench balun splits the differential EMF onto the two 50 ohm sides; Sdd from the four-port S matrix (benches/mixed_mode.py); func's gain |vP − vN| over half the differential EMF; NF with 4kT0·100 ohm; ip1db in total available power; the model's table names its reference (r0_ohm 100)
     - ``make diff-checks`` at tt: as built, with G2 held in both tops, with the N half's tank shorted; pytest (known four-port answers, the decks' control blocks over fixtures)
     - As built Sdd21 16.06 dB against S21 15.62 dB (+0.44 dB), func +0.45 dB, NF −0.03 dB, penalty −0.01 dB, ip1db +2.59 dB: the shared G2 is a virtual ground for the differential mode, while the single-ended G2 sits behind C_CAS (design notes). With G2 held by 1 nF in both tops: Sdd21 −0.04 dB, func −0.03 dB, NF −0.01 dB against the single-ended chip, within 0.1 dB; ip1db +3.20 dB, 0.2 dB over the 3 dB expected (the single-ended chip's supply ripple, design notes). N tank shorted: Sdd21 and func's gain 6.17 dB lower, and the s21 row missed
     - diff checks; pytest
   * - D-2 The pin-to-pin zap watches the wrong half
     - RFINN 2.7 to 3.0 V below VSS while M2N holds M1N's drain near the rail: M1N's gate to drain about 3.8 to 4.2 V; M1P's gate as m1_gate_zap
     - serious
     - zapin_diff zaps RFINP to RFINN and back, rails floating, with high-current branches on both halves; it prints M1P's gate to source and bulk, M1N's gate to drain and bulk and every lv device's stress; row m1_gate_pin at 3.2 V, on signoff/pending from the start (docs/attempts/m1_gate_pin-analysis.md), and rows zapin_pin_m1 to zapin_pin_rail at 1.5 and 3.0 V
     - Rows m1_gate_pin, zapin_pin_* at every corner
     - m1_gate_pin 4.05 V at tt, 4.49 V at ss_hot (M1P gate to bulk); M1N gate to drain 3.56 V and 3.97 V, under M1P's at every corner; unmet, pending. zapin_pin_m1 1.49 V, zapin_pin_m4 1.49 V, zapin_pin_m2 1.47 V at ss_hot, met with little margin; rail 2.04 V
     - differential sign-off (zapin)
   * - D-3 CI time passes 30 minutes
     - 22 minutes then; a second configuration with twice the RF fingers reaches about 44
     - moderate
     - Each differential bench timed at tt before the configuration was written; rows that judge only the shared clamp stay in the single-ended chip's configuration; no differential fault; the time stated in the README
     - ``bash .ci/run`` in a clean clone, timed per configuration
     - 1091 s in a clean clone (18 minutes), against 524 s for the single-ended chip alone; the differential chip's rows 326 s, the single-ended chip's 173 s and its faults 131 s
     - CI
   * - D-4 The supply checks lose their meaning
     - |Z(VDD)| 3.97 ohm at ss_hot, so each half sees 7.9 ohm in the common mode; the bond-wire check on Sdd21 is blind by symmetry
     - serious
     - A second VDD pad with its own bond wire in every differential bench, and sagrin_decap (eight thick-oxide NMOS gates each behind 12.5 ohm); a MIM decap was drawn first and broke the kit's recommended MIM area (MIM.gR); rows supply_impedance_cm (2·|Z(VDD)| at most 5 ohm) and scc21_bond (Scc21 at 1 nH against 0 nH within 0.3 dB)
     - Rows supply_impedance_cm, scc21_bond, stability_cm, stability_cm_mu at every corner
     - With the drawn decap: 2·|Z(VDD)| 4.46 ohm worst (ss_hot), 4.19 ohm at tt; Scc21 moves 0.076 dB worst; common-mode K 26.8 and mu 1.07 least; the decap's block run 177.5 pF and 1.50 ohm at tt
     - differential sign-off (sp)

Lesser points of the plan review: rfmode=1 on the RF devices, and the
extraction's pre_layout=0 that takes the kit's overlap terms out of them
(signoff/pending, a "tool:" row, with the fullcap bench's rows as its
own check, R-6); the coils' DC
drop (M1 is 25 units of MB; 4.01 mA at tt, ``func``, R-9); the constant-R coil
(``|Z(VDD)|`` and mu kept as rows beside K); IREF off in the zap benches; MB
beside M1's fingers (the bias block's common-centroid array is drawn; M1
sits in the core, so a systematic M1-to-MB offset is not in the mismatch
samples).
