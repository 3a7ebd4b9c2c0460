# zapin stress rows, attempt 4: C_G doubled and drawn

Rows: zapin_m1, zapin_m2 and zapin_m4, after attempts 1 to 3. Attempt 3
(c) found zapin_m2 met at ss_hot with twice the gate coupling, in a
scratch run.

Runs, before drawing: a copy of the project with 48 pF more from VDD to
the clamp's gate typed into the merged extracted clamp netlist
(build/extracted/merged/sagrin_clamp.spice), `signoff sim
signoff/sagrin.toml zap zapin clamp_ramp --corner
tt,ss_hot,ff_hot,ss_cold,ff_cold --samples 0`: zapin_m2 1.473 V worst
(ss_hot), clamp_ramp 0.18 mA worst. With 96 pF more (C_G 144 pF), zapin
at ss_hot and ff_hot only: zapin_m1 1.556 V, zapin_m2 1.449 V, zapin_m4
2.302 V, the rail 2.014 V (ss_hot).

Change adopted: C_G 96 pF, twelve MIMs of 148.5 x 36 um in two rows, the
upper row's top plates on the VDD rail through a 28 um TopMetal2 stripe
each (layout/sagrin_clamp.py). `signoff run signoff/sagrin_clamp.toml`
ends PASS (DRC, LVS, the block's rows); `python3 layout/rules.py` on the
clamp: no violation; the drawn straps 0.0350 and 0.0301 ohm. Then `make
extract` and `signoff sim signoff/sagrin.toml zap zapin clamp_ramp leak
--corner tt,ss_hot,ff_hot,ss_cold,ff_cold --samples 0`, extracted blocks:

| Row | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| zapin_m1 | 1.39 | **1.60** | 1.25 | 1.17 | **1.52** |
| zapin_m2 | 1.29 | 1.48 | 1.31 | 1.13 | 1.26 |
| zapin_m3 | 0.94 | 0.99 | 1.00 | 0.87 | 0.87 |
| zapin_m4 | **2.17** | **2.33** | **2.09** | **2.01** | **2.24** |
| zapin_rail | 1.83 | 2.07 | 1.78 | 1.59 | 1.87 |

(volts; bold: missed). clamp_ramp at most 0.18 mA (ss_cold), clamp_hold at
least 1371 ns, clamp_fires at least 1.04 V (ff_cold), clamp_budget at most
1.79 V.

Result: zapin_m2 is met at every corner and leaves signoff/pending.
zapin_m1 and zapin_m4 stay there with these figures as the design's best:
more coupling gains less each time (144 pF: 1.556 V), and even a gate tied
to the rail leaves M1 at 1.47 V and M4 at 1.53 V at ss_hot (attempt 3, d,
with M4's gate behind an RC).
