# m1_gate_zap, attempt 3 of 3: the peak split, and a boosted clamp driver

Run: signoff's own `zapin` deck for ss_hot, PS mode only, to 200 ns, run
by hand in a scratch folder on the finger-by-finger schematic, with every
node of the diode branch saved. At the peak (6.3 ns, 1.29 A, 4.76 V gate
to bulk):

| Part | Volts |
|---|---|
| PMOS junction drop | 1.02 |
| diode on-resistance (1.0 ohm hand estimate, 1.2 ohm at 85 C) | 1.52 |
| rail straps (0.3 ohm, 0.36 ohm at 85 C) | 0.46 |
| clamp NMOS, its gate at the rail (Vgs = Vds) | 1.76 |
| clamp turn-on overshoot above the plateau | 0 |

The earlier 4.60 V at 1.0 ns is the turn-on, below the plateau.

Change at the largest part (the clamp), no capacitance added at G1: ten of
the diode PMOS's 100 um moved to their own n-well, BOOST, which supplies
the third inverter's PMOS (BOOST tied to VDD by 10 kohm of rppd), so the
clamp's gate rises above the rail under a positive zap.
Result: plateau 3.49 V (clamp 0.32 V at 1.29 A); the turn-on part is now
the largest, 4.48 V at 0.9 ns, while the second inverter, still on VDD,
holds the third inverter's PMOS off. Variants: 20 um of boost diode
4.53 V; 1600 um third-inverter PMOS 4.68 V; 5 mm clamp 4.76 V.
Not adopted: 4.48 V still misses by 1.28 V and adds a port to two cells.

Analysis: the junction drop (1.0 V) and the clamp's least voltage are
fixed by the path; the remaining levers are the diode's on-resistance,
a hand estimate that pulsed measurements of the drawn cell would replace,
and a trigger that turns a boosted clamp on within the 3 ns edge. The
4.0 V breakdown behind the limit is an estimate, not a cited figure.
Best figure of the design: 4.76 V at ss_hot (4.27 V at tt).
