# zapin stress rows, attempt 3: a faster clamp turn-on, and the cascode's gate split

Rows: zapin_m1, zapin_m2 and zapin_m4, missed after attempts 1 and 2.

Runs: as in attempt 2, signoff's zapin deck and netlist for ss_hot copied
to a scratch folder, each change typed into its cells.spice, M4's gate RC
of attempt 2 (a) kept in c) and d). Nothing here was drawn.

c) C_G doubled to 96 pF, so that the clamp's gate follows the edge closer.
d) Bound, not a design: the clamp's gate tied to VDD by 1 ohm, a trigger
   that is on at once.
e) The cascode's gate held between the rails: C_CAS split, 1.35 pF from
   G2 to VDD and 1.35 pF to VSS, R_CAS 36 um and 110 um of rhigh (a
   slower pull to VDD), so that M1 and M2 share the rail. (e') the same
   with 0.66 pF to VDD.

| Row (ss_hot) | attempt 1 | c) C_G 96 pF | d) gate on the rail | e) split G2 | e') |
|---|---|---|---|---|---|
| zapin_m1 | 1.68 | 1.59 | 1.47 | 0.94 to 1.02 | 0.88 |
| zapin_m2 | 1.51 | 1.47 | 1.40 | 1.91 | 2.08 |
| zapin_m4 | 2.35 | 1.63 | 1.53 | 1.65 | 1.65 |
| rail | 2.15 | 2.07 | 1.90 | 2.15 | 2.15 |

Analysis: even a clamp that is on before the zap (d) leaves the rail at
1.90 V at ss_hot: about 0.47 V of it is the route's hand estimate (0.3 ohm) and
the drawn straps, the rest the 25 mm clamp with its gate at the rail. In
ND both stacks stand across that rail with the upper device on and the
lower off (M1 off with its gate at RFIN, M4 off with its gate pulled
below VSS), so the lower device takes the rail less one threshold: M1
1.47 V and M4 1.53 V even in the bound. Splitting G2 moves the stress
from M1 to M2 (1.91 V) rather than sharing it, since D2 rises with Ld's
current. C_G 96 pF meets zapin_m2 at ss_hot in this run, alone of the
three rows, at one corner; it needs six more 148.5 x 36 um MIMs drawn and
the ramp row run again with twice the coupling (by hand, 96 pF x 0.12
V/us x 40 kohm = 0.46 V on the gate during the 10 us ramp), and was not
adopted in this attempt (drawn afterwards: zapin-4.md).

What is left: a lower rail (a clamp larger than 25 mm together with a
faster trigger, and the route drawn to replace the 0.3 ohm estimate), and
a sink whose gate is held near VSS under a negative zap (attempt 2 a) with
ISNK discharged, for example a second, smaller sink kept on by the clamp's
trigger. Best figures of the design (attempt 1): zapin_m1 1.68 V, zapin_m2
1.51 V, zapin_m4 2.35 V, all at ss_hot.
