# m1_gate_pin: analysis of the pin-to-pin zap

Row of the differential chip: M1P's peak gate voltage to source and bulk
and M1N's to drain and bulk under a 2 kV HBM zap from RFINP to RFINN (and
back), rails floating, at most 3.2 V, as m1_gate_zap. It stands on
signoff/pending with no attempts of its own yet.

Run: `signoff sim signoff/sagrin_diff.toml zapin --corner
tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, 2026-12-25, with esd, core
and clamp extracted and bias2, decap and buffer on their schematics. The
clean-clone `signoff run signoff/sagrin_diff.toml` of the same day, with
bias2 and the decap drawn and extracted, reads m1_gate_pin 4.053, 4.494,
3.760, 3.567 and 4.292 V at the five corners below, and the rail 1.801 to
2.036 V. The
bench (benches/zapin_diff.sp) gives both halves' ESD junctions the same
high-current branches as zapin.sp (1.0 ohm hand on-resistance) and runs
both polarities; the negative zap reads as the positive one with the
halves swapped, within 1e-5 V at every corner.

| | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| m1_gate_pin_v (V) | 4.051 | 4.494 | 3.756 | 3.564 | 4.291 |
| M1P gate to bulk / to source (V) | 4.051 / 3.826 | 4.494 / 4.260 | 3.756 / 3.553 | 3.564 / 3.369 | 4.291 / 4.053 |
| M1N gate to drain / to bulk (V) | 3.563 / 2.264 | 3.965 / 2.477 | 3.172 / 2.018 | 3.106 / 2.013 | 3.886 / 2.468 |
| rail \|VDD - VSS\| (V) | 1.789 | 2.024 | 1.741 | 1.553 | 1.828 |

The zap's path at tt, at M1P's peak (4.96 ns, 1.275 A): RFINP to VDD
through esd_p's PMOS junction and its high-current branch, 2.27 V; the
rail, 1.78 V (the route's hand estimate and the clamp's drawn straps
0.44 V, the clamp units 1.34 V); VSS to RFINN through esd_n's NMOS
junction, 2.26 V. M1P's gate sits at RFINP and its bulk at VSS, so its
gate to bulk is the first junction plus the rail: 4.05 V, the single-ended
chip's m1_gate_zap figure in PS within 0.01 V (4.045 V, and 4.483 V
against 4.494 V at ss_hot, from `signoff sim signoff/sagrin.toml zapin
--corner tt,ss_hot --samples 0` the same day).

M1N's gate follows RFINN below VSS while M2N, its gate on G2 lifted with
the rail through C_CAS, holds M1N's drain about 1.3 V above VSS: gate to
drain 3.56 V at tt, 3.97 V at ss_hot, the case that the review of the
differential plan found. It stays under M1P's figure at every corner, so
M1P sets the row.

What bounds it is m1_gate_zap's series path: the diode branch alone takes
2.3 to 2.5 V at 1.28 A (m1_gate_zap-bound.md), which leaves about 0.7 V
for the rail at ss_hot where the clamp units alone take 1.48 V. No sizing
of the series path meets 3.2 V (m1_gate_zap-1.md to -3.md). A path that
bypasses VDD between the two pins (back-to-back diodes or a diode-triggered
SCR from RFINP to RFINN) or STI diodes would change the input ESD topology
and would need pulsed data of a drawn cell; neither is in this design.
The pin-to-pin zap also brings M1N's |Vds| to 1.49 V, M4's to 1.48 V and
M2's to 1.47 V at ss_hot, against the 1.5 V rating (rows zapin_pin_m1 to
zapin_pin_mb).
