# zapin stress rows, attempt 2: a larger clamp, and M4's gate behind an RC

Rows: zapin_m1, zapin_m2 and zapin_m4, missed after attempt 1 (the 25 mm
clamp) at ss_hot by 1.68, 1.51 and 2.35 V against 1.5 V.

Runs: signoff's own zapin deck and netlist for ss_hot (the run folder of
`signoff sim signoff/sagrin.toml zapin --corner ss_hot --samples 0`, 25 mm
clamp, extracted blocks), copied to a scratch folder and run with ngspice
after each change was typed into its cells.spice; M4's three stresses read
at M4's own gate node. Nothing here was drawn.

a) M4's ten gates on their own node, GM4, fed from IREF through 200 kohm
   with 10 pF to VSS (2 us): a zap of 300 ns moves GM4 by about a tenth of
   IREF's undershoot.
b) (a) and the clamp NMOS 40 mm (its fingers' count times 1.6).

| Row (ss_hot) | attempt 1 | a) RC on M4's gate | b) and 40 mm |
|---|---|---|---|
| zapin_m1 | 1.68 | 1.68 | 1.69 |
| zapin_m2 | 1.51 | 1.51 | 1.51 |
| zapin_m4 | 2.35 | 1.65 (Vgd; Vds 1.56) | 1.63 |
| rail | 2.15 | 2.15 | 2.15 |

At tt, (a) with 10 pF gives zapin_m4 1.44 V; with 5 pF (1 us) 1.53 V.

Analysis: the RC takes M4's gate out of the undershoot (its Vgs falls from
0.79 to 0.25 V) but ISNK's own 1.56 V above VSS remains. The 40 mm clamp
does not lower the rail at all: the peak is at 2 ns, during the HBM edge,
while the clamp's gate is still 0.7 V below the rail; the rail is set by
the turn-on, not the clamp's size. Not adopted: no row is met, and (a) adds
10 pF of MIM and a 2 us pole to the follower's bias at power-up.
