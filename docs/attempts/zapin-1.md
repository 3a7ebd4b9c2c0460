# zapin stress rows, attempt 1: a 25 mm clamp whose gate is lifted by C_G

Rows: zapin_m1, zapin_m2, zapin_m3 and zapin_m4 (each lv device's worst
|Vds|, |Vgs| or |Vgd| under a 2 kV HBM zap into RFIN, worst of PS, NS,
PD and ND, at most 1.5 V), with m1_vds_zap and m1_vgd_zap under the 1 A
step into VDD.

Before: the 10 mm clamp (20 units of w=500u ng=50) on its RC trigger, the
benches as they stand now (the route's 0.15 ohm a side and the clamp's
drawn straps between the pins and the clamp, the blocks on the pins).
`signoff sim signoff/sagrin.toml zap zapin --corner tt --samples 0`,
extracted blocks, buffer on its schematic:

| Row | Figure at tt | Where |
|---|---|---|
| zapin_m1 | 2.48 V | M1 Vds, ND |
| zapin_m2 | 1.65 V | M2 Vds, PS |
| zapin_m3 | 1.52 V | M3 Vds, PS |
| zapin_m4 | 2.45 V | M4 Vgd, ND |
| zapin_rail | 2.85 V | ND |
| m1_vds_zap | 1.56 V | |
| m1_vgd_zap | 1.54 V | |

Analysis: each stack (M1 under M2, M4 under M3) stands across the rail,
and the rail is the clamp's drop at 1.29 A plus 0.37 ohm of route and
straps. The rail must come down.

Change: the clamp NMOS 25 mm (20 units of two rows of w=625u ng=50), C_G
48 pF of MIM from VDD to the clamp's gate so that the gate rises with the
zap's edge before the trigger's inverters have a supply, and R_G 40 kohm
of rppd from the gate to VSS, which holds it off when unpowered. Layout
redrawn (layout/sagrin_clamp.py), the drawn straps read again (0.0358 and
0.0301 ohm). Runs: the same command at tt, ss_hot, ss_cold, ff_cold and
ff_hot, with clamp_ramp and leak; `signoff run signoff/sagrin_clamp.toml`
ends PASS (DRC, LVS, the block's rows).

| Row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| zapin_m1 | 1.47 | **1.68** | 1.36 | 1.28 | **1.58** |
| zapin_m2 | 1.32 | **1.51** | 1.35 | 1.15 | 1.28 |
| zapin_m3 | 1.02 | 1.07 | 1.07 | 0.95 | 0.95 |
| zapin_m4 | **2.18** | **2.35** | **2.11** | **2.02** | **2.25** |
| zapin_rail | 1.89 | 2.15 | 1.85 | 1.64 | 1.93 |

(volts; bold: missed). m1_vds_zap and m1_vgd_zap at most 1.42 V and 1.40 V
(ss_hot), clamp_ramp at most 0.13 mA, clamp_hold at least 1376 ns.

Adopted: zapin_m3, m1_vds_zap and m1_vgd_zap are met at every corner and
every other figure is lower. Still missed: zapin_m1 (ND, ss_hot and
ff_hot), zapin_m2 (PS, ss_hot, by 10 mV) and zapin_m4 at every corner (ND:
IREF is drawn 0.85 V below VSS through R_B by G1, which follows RFIN's
negative zap, while ISNK stays charged about 1.3 V above VSS with M3 on and
M4 off).
