# m1_gate_zap: the bound of the series path

Row: M1's peak gate voltage under a 2 kV HBM zap on RFIN, at most 3.2 V
(0.8 of an estimated 4.0 V pulsed thin-oxide breakdown). Unmet after three
attempts (m1_gate_zap-1.md to -3.md).

Run: `make zapin-bound`, the sign-off's own `zapin` deck at ss_hot on the
extracted blocks (buffer on its schematic), with the clamp bypassed by
1 mohm from VDD to VSS (the deck's `rclamp`, open in the sign-off). What is
left between RFIN and VSS in PS is the diode branch alone: the PMOS
junction, its high-current branch (1.0 ohm hand estimate, 1.2 ohm at
85 C) and the clamp's drawn strap path (0.068 ohm, layout/strap_resistance.py).

| Layout of the clamp | Strap path in zapin | M1 gate, PS, clamp bypassed | M1 gate, PS, sign-off |
|---|---|---|---|
| before its metal was drawn for 1.33 A | 0.3 ohm (hand budget) | 2.91 V | 4.78 V |
| via arrays at every level, 28 um rails | 0.068 ohm (drawn) | 2.59 V | 4.61 V |

Both bound figures are from `make zapin-bound` on 2026-12-24 (the first on
the layout before the change, the second after). At 1.29 A the diode
branch alone takes 2.59 V, so the clamp, its turn-on and the undrawn route
from sagrin_esd to the clamp's ports have 0.61 V left under 3.2 V, where
the clamp NMOS alone needs about 1.8 V at that current (attempt 3). No
sizing of the series path meets the row. A path that bypasses VDD (a
diode-triggered SCR) or STI diodes would change the input ESD topology and
would need pulsed data of the drawn cell; neither is in this design.

With the route's hand estimate (0.15 ohm a side) and the clamp's straps
moved to the clamp's side of the pins' nets, the bound's 1 mohm joins the
pins' rails and leaves all of that path out: 2.50 V at ss_hot (`signoff
sim signoff/sagrin.toml zapin --corner ss_hot --samples 0 --at
rclamp=1e-3`, 2026-12-25, the 25 mm clamp drawn), the junction and its
1.0 ohm hand on-resistance alone. The 25 mm clamp with its gate tied to
the rail still leaves 1.90 V on the rail at ss_hot (docs/attempts/zapin-3.md,
d), so the sum stays above 3.2 V.
