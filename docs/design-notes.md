# Sagrin design notes

Each design failure met, with its symptom, cause and fix. Figures are from
the schematic at tt unless a corner is named; the run is named beside each.

## Core and match

**First cut gave 7 dB of S21.**
Symptom: `sp` at tt, first cut (M1 200 um x 0.3 um, Ld 1.4 nH, Cd 2.4 pF),
S21 7.2 dB at 2.45 GHz against a 14 to 16 dB target; S21 peaked at 2.6 GHz.
Cause: the D2 tank was tuned high (Cd too small for the node's real load),
and R_tank = Q omega Ld of 1.4 nH at Q 8 was short of the budget.
Fix: Cd retuned with each Ld; Ld 1.5 nH, M3 widened to 160 um for a lower
follower loss. S21 14.85 dB at tt (`sp`, tt).

**A wide, long M1 cost 1 dB of noise figure.**
Symptom: with M1 at 220 um x 0.3 um (Cgs about 410 fF, as the plan's
budget had it), NF 3.5 dB at tt with Ls and L_G re-matched; M1's share of
F - 1 was 0.88.
Cause: M1's fT near 10 GHz at 4 mA: the input stage's noise grows with
omega/omega_T, and a large Cgs buys a reachable match at the cost of fT.
Fix: a sweep at tt of M1's width (60 to 450 um) and length (0.13 to
0.35 um), re-matching Ls and L_G at each point (a throw-away script around
AC runs of the chip, not kept): 100 to 150 um at 0.18 um gave 2.4 to
2.6 dB. M1 is now 138 um x 0.18 um; the match stays reachable because a
small Cgs wants a large Re{Zi1}, which the shunt at G1 brings down to
50 ohm. NF 2.67 dB at tt (`noise`, tt).

**M1 drew 3.7 mA at 20 units of the mirror.**
Symptom: `func`/operating point at tt, M1 3.66 to 3.68 mA against 4.0 mA.
Cause: Ls's DC resistance degenerates M1 against MB, and M1's Vds (0.5 V)
is below MB's (0.6 V, diode-connected) at 0.18 um.
Fix: M1 is 23 units (46 fingers of MB's 3 um finger): 4.12 mA at tt
(`func`, tt, icore_ma).

**The input match moves with the drain tank's tuning.**
Symptom: while tuning Cd (2.3 to 2.9 pF at Ld 1.5 nH), the Ls that matches
moved from 1.4 to 0.8 nH.
Cause: M2 at minimum length has a low gm ro, so the tank's impedance is
reflected to node X and changes the Miller current of M1's Cgd.
Fix: none needed at tt; the sizing script takes Zi1 from an AC run of the
whole amplifier, tank included, so Ls follows the final Cd. Kept as a
watch item for the corners (S11 met at all five, `sp`).

**The no-ESD reference came out noisier than the product.**
Symptom: `nfpen` at tt, first cut: NF 2.67 dB with the ESD, 2.77 dB
without it: penalty -0.10 dB, where the plan expected +0.2 to +0.4 dB.
Cause: the netlist, not the circuit. M1 and M2 were single rfmode=1
instances of 46 and 24 fingers, and the kit adds a fixed 40 ohm of gate
resistance (rgo) to every instance whatever its ng: M1 carried about 40 ohm
in its gate that no drawn device has. That resistor was the largest noise
generator of the input stage, and the product's larger Re{Zi1} diluted it.
(The first cut's note blamed M1's gate resistance as if it were physical;
it was the per-instance rgo.)
Fix: M1, M2 and M3 are typed out one ng=1 instance a finger by
cells/fingers.py, as the extracted layout is simulated, and M1's gate bus
is a resistor in the top (first 1.0 ohm estimated, then 0.3 ohm from the
drawn core, below). `nfpen` at tt on this schematic, before Cex: NF
1.6045 dB with the ESD, 1.3308 dB without, penalty +0.2737 dB (limit 0.5,
target 0.35). Shares of F - 1 (`noise`, tt): Ld 0.109, M1 0.098, L_G
0.098, M2 0.033, M3 0.033, Ls 0.015, R_B 0.011, ESD NMOS 0.011, gate bus
0.008, ESD PMOS 0.006. With Cex and Ld 1.7 nH (notes below) the penalty is
+0.296 dB (`signoff run signoff/sagrin.toml`, nfpen, schematic).

**The gate bus was a guess of 1.0 ohm.**
Symptom: XRgb, 1.0 ohm in the top, stood for a Metal2 feed of 10 squares
that the drawn core does not have.
Cause: the estimate came before the core was drawn.
Fix: from the drawn core (layout/sagrin_core.py): 1 square of Metal2 feed
(0.09 ohm) and the Metal1/Metal2 strap fed at its centre (0.11 ohm), plus
about 0.1 ohm estimated for the RFIN route from the pad, not drawn: 0.3 ohm.

**On the extracted core Re{Zi1'} could not reach 50 ohm.**
Symptom: with the four blocks extracted, S11 at tt moved from -27.8 dB
(schematic) to -13.1 dB, -9.6 dB with an 80 fF pad (`signoff sim
signoff/sagrin.toml sp --corner tt`, extracted). Sizing the match on the
extracted blocks (`python3 sizing/match.py --extracted build/extracted`)
stopped: Re{Zi1'} peaks at 45.8 ohm (Ls 2.90 nH), below 50 ohm.
Cause: the shunt at G1 grew against M1's capacitance. signoff's extraction
gives each rfmode MOS pre_layout=0, which takes out the kit's pre-layout
overlap and charge-length terms (lov, dlq) on the understanding that the
extraction adds them back; Magic's capacitance extraction does not, so
G1's capacitance fell from 288 fF (schematic) to 221 fF, while C_ESD rose
from 73.5 to 82.3 fF with the drawn drain edges and their straps.
Fix: Cex, a cap_cmim of 8 um x 8 um (about 100 fF) from G1 to S1 in the
core: input capacitance that draws no current. Trials with an ideal
capacitor on the extracted core: 30 fF, ceiling 48.0 ohm; 60 fF, Ls
2.89 nH (close to the ceiling); 90 fF, Ls 2.46 nH. The chip's match is now
sized on the extracted blocks: Ls 2.551 nH, L_G 9.652 nH with Ld 1.7 nH
(cells/match.params names the netlist); the penalty's two variants stay
sized on the schematic (Ls 1.994 nH, L_G 7.957 nH; reference 1.322 and
7.928 nH).
With the chip's match on the schematic, the script's lossless estimate of
S11 is -16.0 dB, so the match holds whichever of the two gate capacitances
the silicon has. Cost (Ld 1.5 nH, `signoff sim ... nfpen --corner tt`): NF at tt on the
schematic rose from 1.60 to 1.74 dB and the penalty from 0.274 to
0.321 dB; with Ld 1.7 nH, 1.651 dB and 0.296 dB.

**S21 at ss_hot fell to 10.9 dB with Cex.**
Symptom: `sp` on the extracted blocks, Ld 1.5 nH: S21 13.46 dB at tt and
10.88 dB at ss_hot against the 11 dB aimed for there (limit 10 dB); the
crossing x_ss_hot_wcs read 10.65 dB.
Cause: Cex adds to the input capacitance, and the input stage's Gm goes
as 1/(omega (Cgs + Cex)): about 2 dB at every corner. At ss_hot the short
passives also tune the tank about 6% high (peak 12.9 dB at 2.60 GHz, from
a copy of signoff's tt and ss_hot sp decks swept by hand).
Fix: Ld 1.7 nH at the same Q (R_tank up 13%), Cd 38 um x 38 um to keep the
tank at 2.45 GHz. Trial on copies of signoff's extracted sp decks, before
the match was sized again: S21 14.54 dB at tt, 11.65 dB at ss_hot, 12.41
dB at ff_hot, 13.8 dB at ff_cold; K and mu unchanged (mu 1.072 at ff_hot).

**The core drew 3.83 mA on the extracted blocks.**
Symptom: `func` at tt on signoff's extracted netlist read the core at
3.83 mA (3.70 mA at ss_hot, 3.51 mA at ss_cold) against 4.0 mA.
Cause: M1's 23 units were trimmed on the schematic when Ls was 1.57 nH.
Ls has since grown to 2.55 nH, and its DC resistance (Q 10 at 2.45 GHz)
degenerates M1 against MB by that much more.
Fix: M1 is 25 units (50 fingers, two rows of 25). 24 units read 3.96 mA
with the old match, but 3.86 mA once the re-centred match (below) took Ls
to 3.05 nH, outside 3% (operating points of copies of signoff's func deck
with the fingers typed into the extracted core, a throw-away script).
Drawn, 25 units read 4.009 mA (+0.2%), the follower 1.997 mA and 7.45 mW
(`signoff sim signoff/sagrin.toml func --corner tt`, extracted). func now
prints each current's error against 4.0, 2.0 and 0.2 mA, and the
project's row core_current holds the core within 3% at tt.

**The match sized on signoff's netlist missed with the kit's capacitance.**
Symptom: `fullcap` at ss_hot (pre_layout=1 netlist) read S11 -8.73 dB with
a 120 fF pad, S21 10.48 dB and NF 2.66 dB, where signoff's netlist read
-17.75 dB, 11.54 dB and 2.11 dB (`signoff sim signoff/sagrin.toml fullcap
--corner ss_hot`, and sp and noise).
Cause: the chip's match was sized on signoff's netlist alone, which lacks
the kit's overlap and fringe capacitance. G1 read 386 fF there against
485 fF with pre_layout=1 restored, and C_ESD 82 fF against 110 fF.
Fix: the chip's match is sized on the mean of the two netlists (the
sizing script's notes below), with the core and tank changed as the next
two notes say.

**No Ls matched with the kit's capacitance restored.**
Symptom: the sizing script's procedure on the pre_layout=1 netlist alone
stopped at a Re{Zi1'} ceiling of 47.2 ohm (Ls 3.6 nH), and on the mean of
the two netlists at 49.2 ohm (M1 23 or 24 units, Cex 8 um, Ld 1.7 nH;
throw-away runs of match.py's functions on copies of the extracted core).
Cause: pre_layout=1 adds 28 fF to C_ESD and restores M1's overlap Cgd,
which the cascode multiplies, as well as its Cgs, so the shunt at G1 grows
faster than the input capacitance that sets the ceiling.
Fix: Cex of 9 um and 10 um lifted the mean's ceiling above 50 ohm, at a
cost in S21 (next note). With the tank moved to Ld 1.9 nH and Cd 36 um,
M1's Miller current changed and the mean of the two netlists reaches
50 ohm with Cex kept at 8 um. The pre_layout=1 netlist alone still peaks
near 48.5 ohm, so the mean of Zi1 is taken, not the mean of two matches.

**S21 at ss_hot fell to 9.9 dB with a larger Cex.**
Symptom: with Cex 9 um, M1 24 units and the mean match (Ls 3.05 nH, L_G
8.90 nH), S21 at ss_hot read 10.50 dB on signoff's netlist and 9.87 dB on
the pre_layout=1 netlist (copies of signoff's sp decks, swept by a
throw-away script).
Cause: Cex and a larger Re{Zi1} both lower the input stage's Gm. The tank,
tuned to 2.45 GHz at tt, also peaks at 2.60 GHz at ss_hot and ff_hot
(short passives, hot) and at 2.375 GHz at the cold corners, so ss_hot lost
2.6 dB to detuning.
Fix: Cex stays 8 um, Ld is 1.9 nH (R_tank up 12%) and Cd 36 um. A 1 um
step of Cd moves S21 at ss_hot and at ss_cold about 1.2 dB in opposite
directions, and 36 um balances them on the pre_layout=1 netlist. Drawn
and sized (M1 25 units, Ls 2.966 nH, L_G 8.967 nH), at every corner and
pad: S11 worst -11.20 dB on signoff's netlist (ff_cold, 80 fF) and
-12.15 dB on the pre_layout=1 netlist (ss_hot, 120 fF); S21 worst 12.32
and 11.59 dB (ss_hot); NF worst 2.05 and 2.50 dB (ss_hot); K and mu as
before, mu 1.072 at ff_hot (`signoff sim signoff/sagrin.toml sp noise
--samples 0` and `fullcap --samples 0`). On the schematic, `nfpen` at tt
reads NF 1.524 dB with the ESD and 1.277 dB without, a penalty of
0.2465 dB (0.296 dB before).

## Benches and measurements

**Transients on the extracted clamp took ten minutes a corner.**
Symptom: `signoff run`, first with all four blocks extracted: `func` took
8.7 minutes at tt and over 9 at the other corners, `zapin` over 4, and the
run over 40 minutes.
Cause: Magic extracts each finger of the clamp's 20 units of 50 as its own
hv NMOS: 1,056 MOS instances against 36 in the schematic, each a full PSP
evaluation at every time step.
Fix: layout/merge_fingers.py writes the clamp's extracted netlist with
parallel fingers merged (same four nets, drain and source in either order,
the same sizes, m set to the count; end fingers kept apart): 1,056 fingers
as 11 instances, Magic's capacitances unchanged. The chip's configuration
names it as the clamp's extracted netlist; signoff's LVS judges it against
the schematic. `zap` at tt: 40 s.

**A false operating point in func.**
Symptom: crossing x_ff_cold_bcs (ff, -40 C, bcs passives): `func` printed
icore_op_ma 37.3 against 3.93 mA in the transient, and the AC gain it
compares with 54.7 dB off; every row still met, since the rows read the
transient.
Cause: ngspice's operating point at full supply settled on a false
solution, G1 at 6.8 V and ISNK at 4.4 V on a 1.26 V supply (an op-only copy
of the deck, run by hand).
Fix: .nodeset of G1 and ISNK at 0.6 V in `func` (released once solved):
icore_op_ma 3.9272, within 0.0001% of the transient, and the gain 0.055 dB
under the AC gain at that crossing (`signoff sim
crossings/sagrin_crossings.toml func --corner x_ff_cold_bcs`). The idle
before the tone is now 5 us: R_B reaches about 52 kohm with wcs passives
at -40 C, and 8 R_B C_DCB is 4.2 us.

**The transient gain read 0.7 dB low.**
Symptom: `func` at tt read 15.3 dB where an AC run at the same bias gave
16.1 dB; `p1db` moved with its maximum step (15.3 dB at 20 to 50 ps,
16.04 at 5 ps, 16.09 at 1 ps).
Cause: gear integration damps the 2.45 GHz resonances (input loop, D2
tank) when the step is a sizeable part of the period.
Fix: `p1db` runs at a 5 ps maximum step; `func` holds the step to 4 ps
while the tone runs by a pulse train whose corners are breakpoints, since
a 5 ps step over the whole 14 us would take hours. `func` now reads within
0.12 dB of the AC gain (gain_vs_ac_db, tt).

**The operating point of func came out unpowered.**
Symptom: icore_op_ma = 0 in `func`.
Cause: an `op` takes a PWL source's value at t = 0, where the power-up
ramp starts from 0 V.
Fix: the supply and reference sources carry their dc values beside the
PWL; the transient still starts from 0 V (vdd_start_v = 0, `func`).

**The noise figure read 0.17 dB low.**
Symptom: `noise` at tt gave 2.50 dB where `nfpen`, from the same circuit,
gave 2.67 dB.
Cause: the source resistor had its own temp=16.85 to make it 290 K; in
this ngspice that instance parameter makes the resistor noisy at 317 K
(16.85 above the 27 C nominal), at every .temp tried.
Fix: the source resistor and the load are noiseless, and the source counts
as 4 k T0 R with T0 = 290 K on the input-referred noise, as in `nfpen`:
2.67 dB in both (`noise`, `nfpen`, tt).

**`save` with `.sp` kept nothing.**
Symptom: "no data saved for S-Parameters analysis" in `sp`.
Cause: a `save` list before `sp` drops the S-parameter vectors.
Fix: `sp` saves only for the AC run of |Z(VDD)|, after the S-parameter
runs; `nfpen` deletes its vectors before `.noise`.

**Two printed currents could not miss.**
Symptom: `func` printed iref_error_pct 0 at every corner, and ifol_ma
tracked the supply current to the last digit.
Cause: iref_ma was the bench source's own value read back, and ifol_ma was
the supply current less the core's and that value, so a follower drawing
the wrong current and a mirror drawing extra both showed as the follower.
Fix: the follower's current is M3's own drain current (the PSP op figure
ids of both PCells on the buffer's schematic, averaged over the idle
window), and the IREF pin's voltage is printed in place of its current.
What the supply carries beside the core and the follower is printed as
isup_rest_ma: 0.200 mA at tt, the mirror (`signoff sim signoff/sagrin.toml
func --corner tt`, blocks extracted: ifol_ma 1.9969, IREF pin 0.598 V).
The fixture of tests/test_bench_measures.py holds the two PCells, each on
its own ideal sink (1.2 and 0.8 mA), so one unit read alone or a factor of
2 fails.

**The model bench ran twice in CI.**
Symptom: `make test` took about 7 of its 25 minutes in `make
model-tables`, which ran the model bench at every corner before the
sign-off ran it again.
Cause: the committed tables in model/params were compared by the
sign-off's rebuilt check with tables built beforehand, and the sign-off
runs that check beside its spec check, so the tables of its own model
bench come too late for it.
Fix: the tables are no longer committed. The model bench of the sign-off
writes them (build/signoff/sagrin/spec/model/CORNER/CORNER.params), `make
model-run` runs the model in Icarus and Verilator on those tables after the
sign-off, the datasheet's model table is typed out of the same run, and
`make model-params` copies them to model/params for the receiver's
simulations.

## Protection

**The kit's MOS junctions cannot carry an ESD current.**
Symptom: `zapin`, PS at tt, with the kit's devices alone: RFIN reached
16.9 V.
Cause: the kit's junction model grows exponentially only up to about
0.9 V and linearly beyond; a 100 um hv PMOS drain passes 2.7 mA at 1.5 V.
The kit's 2 kV ESD diode cards (diodevdd_2kv, diodevss_2kv) carry 8.3 and
5.7 ohm of series resistance and cannot stand for 2 kV either.
Fix: `zapin` puts, in the bench and never in the cell, a high-current
branch beside each ESD junction: an ideal junction with the kit's own
saturation current for the drain, 1.0 ohm of on-resistance (a hand estimate
of 100 ohm um of drain edge) and 0.3 ohm of straps. The branch follows the
cell's widths; the on-resistance is to be replaced by pulsed measurements
of the drawn cell.

**M1's gate over its limit under a positive zap on RFIN.**
Symptom: `zapin`, PS, m1_gate_peak_v 4.27 V at tt and 4.76 V at ss_hot
against 3.2 V (0.8 of a 4.0 V pulsed breakdown).
Cause: the PMOS junction's drop (about 1.1 V), its on-resistance and the
straps at 1.29 A (1.7 to 2.0 V) and the clamp's voltage (1.7 to 2.0 V) are
in series on the gate. Variants at ss_hot: 6 mm clamp 5.20 V; 10 mm clamp
4.76 V; 150 um PMOS 4.40 V; 200 um PMOS 4.26 V, where the rail's early
overshoot under the 3 ns edge takes over. A wider diode adds 18 to 37 fF
at G1, past what the match's ceiling can absorb (about 58 ohm, 52.6 ohm
with a 120 fF pad).
Second attempt: a 20 mm clamp NMOS (a PS-only copy of `zapin`, ss_hot,
in a scratch folder): 4.52 V, 0.24 V better for twice the clamp's area and
leakage; the rail still peaked at 2.41 V, early in the edge, and the diode
branch (drop plus 1.3 ohm at 1.29 A) carried 2.1 V. Not adopted.
Third attempt, the peak split into its parts: a PS-only copy of `zapin`
at ss_hot (signoff's own deck for the corner, run by hand in a scratch
folder, finger-by-finger schematic), every node of the diode branch saved.
At the peak (6.3 ns, 1.29 A in the zap, 4.76 V gate to bulk):

| Part | Volts | Share |
|---|---|---|
| PMOS junction drop (ideal junction at the kit's saturation current) | 1.02 | 21% |
| Diode on-resistance, 1.0 ohm hand estimate (1.2 ohm at 85 C) | 1.52 | 32% |
| Rail straps, 0.3 ohm (0.36 ohm at 85 C) | 0.46 | 10% |
| Clamp NMOS, VDD to VSS (its gate follows VDD: Vgs = Vds) | 1.76 | 37% |
| Clamp turn-on overshoot (rail above its plateau) | 0 | 0% |

An earlier peak of 4.60 V at 1.0 ns, while the trigger chain turns the
clamp on, is the turn-on part; it stays below the plateau. The largest
part is the clamp: its gate can rise no higher than the rail it clamps,
so 10 mm at Vgs = 1.76 V is what 1.29 A needs at ss_hot. Structural change
at that part, with no capacitance added at G1: a boosted clamp driver.
Ten of the PMOS diode's 100 um (the same drain edge at RFIN) get their own
n-well, BOOST, which feeds the third inverter's PMOS; BOOST is tied to VDD
through 10 kohm of rppd in operation, and under a positive zap it rises
to RFIN less one diode drop, so the clamp's gate goes above the rail.
Results (same deck, ss_hot): the plateau fell from 4.76 to 3.49 V (clamp
0.32 V at 1.29 A); the turn-on part became the largest, 4.48 V at 0.9 ns,
because the second inverter, still on VDD, holds the third inverter's PMOS
off for the first nanosecond. Variants: 20 um of boost diode 4.53 V; a
1600 um third-inverter PMOS 4.68 V; a 5 mm clamp 4.76 V. Not adopted: the
best, 4.48 V, still misses 3.2 V by 1.28 V, and it adds a port to the ESD
and clamp cells that the architecture does not have. A boosted trigger
(all three inverters on BOOST) or a gate-coupled turn-on would be the next
step at the turn-on part; both need a clamp redesign and its layout.
The 3.2 V limit is 0.8 of a 4.0 V pulsed breakdown of the thin gate oxide;
4.0 V is an estimate (no primary source for this kit's oxide was read),
so the row's margin is uncertain in either direction.
Fix: none; 10 mm clamp and 100 um diodes kept. The row stays on the
pending list after three attempts, with 4.76 V (ss_hot) as the design's
figure and 4.48 V as the best trial.

**Rail overshoot under a fast HBM edge.**
Symptom: `zapin`, 3.5 V on the rail about 1 ns into the zap (ss_hot, 6 mm
clamp).
Cause: the inverter chain is slow at low VDD, and the damped decap holds
the rail at fast edges only through its 3 ohm.
Fix: stronger first and second inverters and a 400 um PMOS in the third
brought it to 3.0 V.

**The clamp fired on a power-up ramp.**
Symptom: `clamp_ramp` at ff_hot drew 10 mA on a 10 us ramp.
Cause: the first inverter was skewed 8:1 to lengthen the hold, which put
its trip point near VDD.
Fix: 8:4; 21 uA at ff_hot, 27 uA at ss_cold.

**A hold measure that misled.**
Symptom: "clamp gate at or above 0.7 V" ended at 480 to 693 ns.
Cause: the gate follows VDD, so that time ends when the rail has
discharged, not when the trigger lets go.
Fix: `zapin` also prints trig_hold_ns, the last time the gate is within
10% of the rail while the rail is above 0.3 V; the clamp_hold row reads it.

**A 1.5 us HBM record takes minutes.**
Symptom: `zapin` took about 4 minutes a corner with single rfmode
instances, and more than 7 minutes at tt with M1, M2 and M3 finger by
finger, nearly all of it in NS after the first 300 ns.
Cause: in NS and ND, M1 and M2 with rfmode=1 took 490 000 iterations
against 13 000 with rfmode=0 (first cut); the tail of a negative zap is
slow with the rfmode fingers.
Fix: NS, PD and ND are recorded to 300 ns (the zap current is down to 14%
of its peak and their gate peaks come within 10 ns); PS keeps 1.5 us for
the clamp's hold. `zapin` at tt (`signoff sim`): 54 s; NS's gate peak
2.66 V at 6.3 ns, PS's figures as before (4.27 V).

**The clamp's drawn metal was more than the benches' strap budget.**
Symptom: the review's hand count over the drawn clamp gave about 0.33 ohm
port to port against the 0.15 ohm a side of `zap` (0.3 ohm in `zapin`);
with it, `zap` at ss_hot read 2.42 V on VDD and 1.63 V on M4's Vds.
layout/strap_resistance.py on that layout: 0.134 ohm on the VDD side and
0.132 ohm on the VSS side, 0.266 ohm pin to pin, a lower bound, since it
takes the 2 um Metal1 bus under each unit as one node.
Cause: each unit reached its TopMetal2 stripe through four via stacks of
nine vias a level but a single TopVia1 and a single TopVia2 each (0.09 ohm
a side over the 20 units), and the 20 um rails were fed from a port off
the row's middle (0.04 ohm a side).
Fix: every unit lands on an 8 um plate on each side, Metal1 to TopMetal1
across the unit's width, with Via1 to TopVia1 arrays filling it and a
TopVia2 array under the whole stripe; the rails are 28 um wide, the ports
at the row's middle. C_B and the VDD rail moved up 9 um, the VSS rail down
3 um. The script reads 0.0357 ohm (VDD) and 0.0319 ohm (VSS), 0.068 ohm
pin to pin, nearly all of it the rails; `zap` and `zapin` take these
figures from benches/clamp_straps.params. `zap` at ss_hot: VDD 2.08 V,
M4's Vds 1.30 V; worst over the five corners M3 0.96 V (ff_hot), M2's Vds
0.63 V (ss_cold) (`signoff sim`, each corner, extracted blocks).

**Nine TopVia2 of C_A stuck out of their TopMetal2 (TV2.d).**
Symptom: on the clamp's GDS the lowest row of the TopVia2 array on C_A's
left top plate (x -194.3 to -177.7 um) began at y 51.35 um, 0.65 um below
the VDD stripe's lower edge at y 52 um. `signoff run
signoff/sagrin_clamp.toml` passed DRC: the kit's deck, as the sign-off
runs it, checks TV2.d as an enclosure of TopVia2 by TopMetal2 and reported
none of the nine.
Cause: layout/sagrin_clamp.py sized the array from the MIM's top plate
(lower edge y 50.05 um) but drew the stripe from a fixed y 52 um.
Fix: the stripe starts at the plate's lower edge, 1.3 um below the array,
and layout/rules.py checks that every via lies wholly inside both its
metals on every drawn block (`make rules`, in CI). The straps' figures
(`make straps`) and the committed cells/clamp_straps.params are unchanged.

## Crossings

The corners that the five locked ones leave out, once, outside CI, on the
netlist that the sign-off simulates (esd, core, bias and clamp extracted,
the buffer on its schematic), with the locked params line. The first set
was run on the design before the full-capacitance re-centring; the table
below is from the re-centred design (M1 25 units, Ld 1.9 nH, the match
on the mean of both netlists, the clamp's drawn straps), run as

    signoff sim crossings/sagrin_crossings.toml sp noise fullcap func zap --samples 0 -j 6

at the six corners below (ss 85 C with wcs passives at 1.14 V; ff -40 C
with bcs at 1.26 V; ff 85 C at 1.14 V with bcs; ss -40 C at 1.26 V with
wcs; tt at -40 C and 85 C). zapin, clamp_ramp and leak were not run again
at the crossings after the re-centring; their earlier crossing figures
(before the clamp's metal was redrawn) met every row but m1_gate_zap
(3.91 to 4.71 V), with hold 1395 to 1500 ns and ramp current at most
0.026 mA. Every case of the new run meets its row.

| Corner | S11 worst dB | S21 dB | K | mu | Z(VDD) ohm | NF dB | S11 full dB | S21 full dB | NF full dB | zap VDD V | M4 Vds V | func gain dB | core mA | power mW |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| x_ss_hot_wcs | -16.96 | 12.00 | 23.0 | 1.113 | 3.62 | 2.171 | -12.88 | 10.58 | 2.705 | 2.02 | 1.29 | 11.92 | 3.89 | 6.83 |
| x_ff_cold_bcs | -11.55 | 14.08 | 16.8 | 1.066 | 3.95 | 1.234 | -14.48 | 13.48 | 1.508 | 1.74 | 1.01 | 14.02 | 4.10 | 8.04 |
| x_ff_hot_lowv | -13.93 | 12.81 | 20.5 | 1.073 | 3.97 | 1.968 | -12.15 | 12.04 | 2.402 | 1.78 | 1.22 | 12.75 | 4.20 | 7.39 |
| x_ss_cold_highv | -13.36 | 13.48 | 16.9 | 1.100 | 3.64 | 1.345 | -15.49 | 12.19 | 1.675 | 1.97 | 1.12 | 13.39 | 3.85 | 7.53 |
| x_tt_cold | -13.07 | 15.24 | 17.9 | 1.084 | 3.73 | 1.260 | -14.68 | 14.12 | 1.567 | 1.85 | 1.06 | 15.14 | 3.88 | 7.24 |
| x_tt_hot | -15.18 | 14.12 | 22.1 | 1.092 | 3.73 | 1.967 | -13.13 | 12.91 | 2.431 | 1.90 | 1.26 | 14.03 | 4.13 | 7.64 |

S11 is the worst over the band at the corner's nominal 100 fF pad; the
row's worst over the 80 and 120 fF pads is -9.98 dB at x_ff_cold_bcs with
80 fF (signoff's netlist), 1 dB inside the -9 dB limit and short of the
-11 dB target of the locked corners. "full" is the fullcap bench on the
pre_layout=1 netlist (worst pad). The tightest full-capacitance figure is
S21 10.58 dB at x_ss_hot_wcs, where the tank detunes most against the
slowest MOS. Limits: S11 at most -9 dB, S21 at least 10 dB, K and mu at
least 1, Z(VDD) at most 5 ohm, NF at most 4 dB, VDD at most 3.0 V
(clamp_budget), M4's Vds at most 1.5 V, function gain at least 10 dB;
power and the core current are bounded at tt only (the core reads -3.8% to
+5.0% of 4.0 mA at the crossings).

## Sizing script

**The match sized on one netlist, judged on another.**
Symptom: the match sized on the schematic missed on the extracted core
(note above).
Cause: the sizing script ran the schematic cells only.
Fix: `make params` and `make sizing` run `signoff extract` first and give
the script the extracted blocks (--extracted): both variants are sized on
the schematic (ls_esd_sch, lg_esd_sch, ls_noesd, lg_noesd, for the
penalty), the chip's ls_esd and lg_esd on the extracted blocks with the
buffer on its schematic, as the sign-off simulates them.

**The chip's match sized on signoff's netlist alone.**
Symptom: S11 -8.73 dB at ss_hot with a 120 fF pad on the pre_layout=1
netlist (note above).
Cause: the script sized the chip's Ls and L_G on signoff's extracted
blocks, which lack the kit's overlap and fringe capacitance.
Fix: with --extracted the script also runs the same blocks with
pre_layout=1 restored, by the full-capacitance bench's own rewrite, and
finds the chip's Ls and L_G by the same procedure on the mean of the two
netlists' Zi1 at each Ls, with the mean of their C_ESD. cells/match.params
names each netlist with its C_ESD and gives the lossless S11 of the chip's
match on each: -17.18 dB on signoff's netlist, -16.83 dB at pre_layout=1
and -21.48 dB on the schematic.

**$PDK_ROOT not expanded in an included header.**
Symptom: "unknown subckt sg13_hv_nmos" in the script's runs.
Cause: ngspice does not expand $PDK_ROOT in .lib lines of an included file.
Fix: the script's built-in tt header is written inline into each deck.

**Tests too loose on femtofarads.**
Symptom: a test passed with a wrong C_P.
Cause: pytest.approx keeps its 1e-12 absolute tolerance beside rel=.
Fix: abs=0 on every relative comparison in tests/test_match.py.

## Measurements found wrong by their tests

The known-answer tests of tests/test_bench_measures.py run each bench's own
control code over fixtures of ideal sources. They found, and the benches
now handle:

- **A transient that stopped short still gave figures.** Symptom: a
  fixture that ends early made `zap` print clamp_gate_peak_v 0 (true
  2.2 V), `clamp_ramp` 0.20 mA (true 0.45 mA), `zapin` a partial mode's
  peaks in its worst, and `p1db` a compression point from an empty step.
  Cause: the peaks and integrals were taken over whatever the run held.
  Fix: each deck checks that the run reached its stop time, and prints
  nothing otherwise (the row then has no value and fails).
- **A worst formed from empty slots.** Symptom: `zapin` printed
  m1_gate_peak_v 6.0 when a mode's figure failed. Cause: an empty variable
  in `let g[6] = $g6` stores the index itself. Fix: a mode counts only if
  its figures exist; the worst is formed only from all four.
- **Leakage averaged over samples, not time.** Symptom: a 1 us, 100 nA
  pulse read 125.4 nA against 112 nA. Cause: mean() of unevenly spaced
  samples. Fix: meas avg over the last 10 us.
- **A probe or a short that did nothing.** Symptom: zvdd_max_ohm 0 with no
  probe, and s21_nobond_db equal to s21_db when the bond wire was not
  shorted. Fix: |Z(VDD)| is printed only when it is above 0, and the
  shorted S21 only when the bond inductance reads below 1 pH.
- **`>` in a control expression is a redirect.** Symptom: "ambiguous
  output redirect" in the fixture runs. Fix: gt and lt in control lines.
- **A comment read as a device.** Symptom: tests/test_fullcap.py's
  schematic case, a netlist with no extracted MOS, failed with
  "pre_layout=0 outside a subcircuit" in place of "no MOS at
  pre_layout=0". Cause: benches/fullcap.py rewrote pre_layout=0 in comment
  lines too, and the case's title comment holds the words. Fix: comment
  lines are copied as they are.

**`make` measured nothing in a fresh clone.** Symptom: in a fresh clone,
`make` printed every row "not measured" and failed. Cause: its benches
take the drawn blocks' extracted netlists, which only `make extract` (or
`make test`) built. Fix: `make` depends on `extract` and runs every bench
at tt in one `signoff sim`, with the model and the mismatch samples; in a
fresh clone with an empty HOME it measured all 37 rows in 7.4 minutes and
exited 0, naming m1_gate_zap as the miss.

## Model and planted faults

- **The model's own gain read below its table.** Symptom: with its first
  testbench, a table with a 1 dB point of −26 dBm read its gain 0.038 dB
  low and its 1 dB point 0.151 dB high (model/sagrin_lna_tb.sv, Icarus and
  Verilator, tests/cases/model/weak.params). Cause: the cubic compresses
  the −40 dBm test tone too, and the 1 dB point is measured from that
  tone's gain, as the p1db bench does on the transistors. Fix: the
  testbench compares each figure with the cubic's closed-form value at the
  test tone (its prediction functions have their own known answers in
  model/measure_tb.sv); the tolerances stay 0.05, 0.05 and 0.1 dB.
- **A clamp fault that crashed rather than failed.** Symptom: with the
  trigger capacitor C_T moved to VDD (schematic and layout), `zap` at tt
  stopped with "timestep too small" at 12 ns and printed nothing
  (`signoff sim signoff/sagrin.toml zap --corner tt` in a patched copy).
  Cause: the clamp never fires, and the 1 A step charges the decap with
  nothing to stop it. A run that crashes is no catch. Fix: the planted
  clamp fault draws the trigger resistor as rhigh in place of rppd (5.2
  times the sheet resistance), which `clamp_ramp` catches with a figure:
  373.5 mA against 1 mA at tt (the same patched copy).
- **A planted patch went stale.** Symptom: the clean-clone `make test`
  ended SIGNOFF FAIL for sagrin_bias, because its fault's patch no longer
  applied ("1 out of 1 hunk FAILED"), and the clamp fault's patch applied
  only with fuzz. Cause: a comment pass had reworded the lines around the
  patched ones in layout/sagrin_bias.py and layout/sagrin_clamp.py. Fix:
  both patches were made again from the current files, and each applies
  with `patch -p1 --dry-run --fuzz=0`.
- **The model fault held CI near 30 minutes.** Symptom: the clean-clone
  `make test` took 28.9 minutes, 12.7 of them for ld_copied_from_ls alone
  (its rerun of the model bench at five corners; the clamp fault took
  30 s). Cause: a fault reruns its row at every corner that the row has,
  and the model bench runs the p1db deck at each. Fix: the fault aims at
  model_gain_tt, the model's gain at typical alone (as function_tt is for
  the transistors), while model_gain still holds every corner.
- **Tables not typed into empty markers.** Symptom: the first
  `docs/results_table.py --update README.md doc/datasheet.md` stopped with
  "expected one pair of results_table.py:summary markers" although the pair
  was there. Cause: its pattern wanted a newline after the begin marker and
  another before the end marker, and an empty pair has only one. Fix: the
  body between the markers may be empty; a test covers the empty pair.
- **p1db steps.** Each step of the p1db deck takes about 40 s at tt on the
  extracted blocks, and the model bench runs that deck at every corner.
  The steps are now −40, −30, then 2 dB from −26 dBm. The bracket at tt is
  unchanged (−24 to −22 dBm, IP1dB −23.00 dBm), now in five transients
  rather than seven.

## Reasons for the cell sizes

The comments beside the devices in cells/ name each size. The longer
reasons are kept here, one block a cell. Figures are from the schematic at
tt unless a corner or the extracted layout is named. Those that name no
bench (gm, fT, time constants, impedances at 2.45 GHz) are hand estimates
from the devices' values and the kit's model cards.

### sagrin (top level)

RFIN is M1's gate (G1). The off-chip L_G and the 10 pF board DC block feed
it, and R_B in the bias block sets its DC level. XRgb stands for M1's
drawn gate resistance, which extraction (capacitance only) and the
rfmode=0 model both leave out: 1.468 ohm from the GDS (cells/
gate_resistance.params), and about 0.1 ohm estimated for the RFIN route
from the pad to G1 (TopMetal2, a few squares, and its via stack down to
Metal2), which is not drawn yet. XRg2 and XRg3 carry M2's and M3's gate
resistance the same way. Ld is 1.9 nH at Q 8
(R_tank about 230 ohm). Cex costs the input stage's Gm, and with 1.5 nH
S21 fell to 10.9 dB at ss_hot, where the short passives tune the tank 6%
high. 1.7 nH gave back about 0.8 dB there, and 1.9 nH holds 11.6 dB at
ss_hot with the kit's full capacitance restored.

### coil

The series R is 2 pi 2.45 GHz L/Q, so the coil has its specified Q at the
carrier. The same R is its DC resistance, and the source coil's drop
degenerates M1.

### sagrin_esd

The two thick-oxide MOS are held off. The PMOS's P+ drain in its n-well is
the diode from RFIN to VDD (forward in a positive zap), and the NMOS's N+
drain in the substrate the diode from VSS to RFIN (forward in a negative
one). Both are reverse-biased at G1's bias (RFIN near 0.5 V), so their
junction capacitance is part of the shunt that the input match absorbs.
Each has 100 um of drain edge, 20 fingers of 5 um with shared drains (even
ng, so the ten drain stripes sit between gates and RFIN sees the least
drain area for its edge), which carries the 1.33 A HBM peak at about
13 mA/um of diode perimeter. L is the thick-oxide minimum (0.4 um PMOS,
0.45 um NMOS). Each device is about 37 fF at 2.45 GHz and G1's bias. A
150 um PMOS would lower M1's peak gate voltage in a positive zap by about
0.4 V (zapin, ss_hot) for 18 fF more at G1, and 200 um by 0.5 V for
37 fF. The shunt budget at G1 keeps it at 100 um. Drawn by
layout/sagrin_esd.py (one PCell a device, ng=20 each), the extracted cell
reads 82 fF at 2.45 GHz and 0.5 V (tt) against 74 fF for the schematic,
about 25 fF of it drain-stripe and bus wiring at RFIN.

### sagrin_bias

IREF (200 uA from the board) flows into MB, the unit of 2 fingers of
3 um x 0.18 um (M1's finger), diode-connected. M1 (25 units, in the core)
copies it through R_B, and M4 (10 separate units, each its own mismatch
draw) sinks the follower's 2 mA. C_B holds MB's gate at RF and filters
MB's noise before R_B. R_B is 22 squares of rhigh, 36 kohm at tt (24 kohm
at ss_hot, 52 kohm at ff_cold), and its noise current at the gate costs
under 0.05 dB next to the 50 ohm source. R_CAS and C_CAS hold G2 at VDD
for DC and at RF, so G2 follows the rail under a zap on VDD and M2's gate
oxide is not stressed. The drawn block is one row of 13 units with a dummy
at each end, MB at the centre and five M4 units on either side. The
dummies have gate, source and drain at VSS, so LVS drops them and the
schematic does not list them.

### sagrin_core and sagrin_buffer

M1 is 50 fingers of MB's 3 um x 0.18 um finger (25 units). 20 units carry
4.0 mA, and 5 more make up M1's lower Vds and Ls's DC drop (2.97 nH at
Q 10, 4.6 ohm). At L =
0.18 um, Cgs/Cgd is near 2.8 with fT near 30 GHz. M1 is drawn as two rows
of 25 fingers side by side, fed at the middle of their common gate strap.
M2 (24 fingers of 5 um x 0.13 um, one row) is about as wide as M1, so the
Miller gain on M1's Cgd stays near 1. Cex (8 um x 8 um, about 100 fF, G1
to S1) is needed because M1's Cgs alone is too small against C_P: on the
extracted core without Cex, Re{Zi1'} peaks at 45.8 ohm and no Ls reaches
50 ohm. Cex adds input capacitance that draws no current, so the match
holds on both netlists. Cd (36 um x 36 um) tunes the 1.9 nH Ld to 2.45 GHz at tt, which
balances the hot corners' high tuning against the cold ones' low, and sits
across Ld, so the tank's circulating current stays off the supply. In the
buffer, M3 (32 fingers of 5 um x 0.13 um, drain at VDD) has gm near 25 mS
at 2 mA, so about 40 ohm out and about 70 fF on the tank, and C_OUT (8 pF)
is 8 ohm at 2.45 GHz against the 50 ohm load. Ls, Ld and the gate bus are
instances in the top.

### sagrin_clamp

A fast rise of VDD (a zap) leaves RC low for the trigger time, and three
inverters then hold the clamp NMOS gate at VDD. A power-up ramp lets RC
follow VDD, so the gate stays low. In steady state RC = VDD, G = VSS and
the clamp is off.

- RC trigger: tau = 430 kohm x 5.05 pF = 2.2 us at tt. rppd is used rather
  than rhigh because its spread and temperature drift are small (0.82x at
  bcs and 85 C, 1.2x at wcs and -40 C, against 0.59x and 1.58x for rhigh).
  One tau then gives both the hold under an HBM pulse at bcs (zapin,
  ss_hot) and no firing on a 10 us power-up ramp at wcs (clamp_ramp,
  ss_cold). The resistor is six segments of 0.5 um x 141 um (about 282
  squares, 72 kohm each with their heads), drawn as six straight PCells
  joined head to head by Metal1. C_T is 58 um x 58 um of MIM at 1.5 fF/um2.
- INV1: P:N = 8:4 um puts its trip point near VDD/2. A stronger PMOS (8:1)
  lifts the trip point and lengthens the hold, but then a 10 us ramp at
  ff_hot half-opens the clamp (10 mA drawn); at 8:4 it draws 21 uA.
- INV2: a strong NMOS pulls N2 low fast while VDD is still low at the
  start of a zap, so INV3's PMOS turns on early.
- INV3: the 400 um PMOS charges the clamp gate (about 20 pF) to VDD within
  about 2 ns of a zap's start. Under an HBM edge (3 ns rise) the damped
  decap first holds VDD only through its 3 ohm, so the clamp must be on
  early. With INV1 at 2:1 um, INV2 at 8:4 um and a 160 um INV3 the rail
  overshot to 3.5 V at ss_hot, and with this chain to 3.0 V (6 mm clamp,
  the PS zap of zapin). The 40 um NMOS holds G at VSS in operation against
  coupling from VDD.
- Clamp NMOS: 25 mm, 2000 fingers of 12.5 um at the 0.45 um minimum (was
  10 mm in 1000 fingers of 10 um). Under the RFIN zap both lv stacks stand
  across the rail, and with the route's estimate and the straps on the
  clamp's side of the pins the 10 mm clamp let the rail reach 2.85 V in ND
  at tt; 25 mm gives 1.89 V (docs/attempts/zapin-1.md). It is drawn as 20
  units of two rows of 50 fingers (w=625u) about a shared VDD landing, each
  row with its own substrate tie, and written as the same 40 instances.
  Its off-state leakage at 85 C is the larger part of the clamp's (leak;
  174 nA at the fast corners, 85 C and 1.26 V).
- C_G and R_G: 96 pF of MIM (twelve of 148.5 um x 36 um in two rows, the
  lower across the VDD rail) from VDD to the clamp's gate, so that the gate
  rises with a zap's edge before the inverters have a supply, and 40 kohm
  of rppd (0.5 um x 76 um) from the gate to VSS, which holds it off
  unpowered. 48 pF left M2 at 1.51 V at ss_hot (docs/attempts/zapin-4.md).
  On the 10 us power-up ramp the pair puts about 0.46 V on the gate (by
  hand, 96 pF x 0.12 V/us x 40 kohm); clamp_ramp reads at most 0.18 mA.
- Supply decap: 155 pF. VDD is the tank's RF ground behind a 1 nH, 0.2 ohm
  bond wire, and a bare 155 pF would resonate with it near 400 MHz. The kit
  allows at most 5625 um2 in one MIM (MIM.g), so every larger cap is drawn,
  and written, as equal MIMs in parallel. C_A is 10 pF undamped (82 um x
  82 um as two of 41 um x 82 um), the high-frequency path. C_B is 8 x 18 pF
  (110 um x 110 um, each as four of 55 um x 55 um), each with its own rppd
  of 25 ohm at tt (8 um x 0.5 um, the PCell's shortest, most of it the two
  heads): 145 pF behind 3.1 ohm, near sqrt(L/C) of the bond wire, so the
  resonance is damped. |Z(VDD)| stayed under 4.1 ohm from 0.1 to 10 GHz at
  every corner (clamp alone, schematic before the split); the sp bench
  judges it on the chip.

## Layout scripts

The layout scripts carry short labels. Their floor plans and the terms of
the project's own rules are kept here, one block a script.

### merge_fingers.py

Writes an extracted netlist with its parallel MOS fingers merged.

Magic extracts every finger of a drawn MOS as its own instance: the rail
clamp's 20 units of 50 fingers become 1,000 hv NMOS instances, and each
transient of the chip then takes minutes more. Fingers that share all four
nets (drain and source in either order), the model and every size
(w, l, and ad/as/pd/ps once drain and source are put in one order) are
the same device in parallel; they are written as one instance with m set
to their count, which ngspice multiplies exactly. Every other line, and
every finger unlike the rest (the row's end fingers, whose outer diffusion
is not shared), is kept as it was. The capacitances stay as extracted.

    python3 layout/merge_fingers.py IN.spice OUT.spice

With --drawn CELLS it writes the drawn devices instead: each extracted
subcircuit's fingers go back into the instances of its schematic
(CELLS/CELL.sp). A finger belongs to the schematic devices whose drain and
source (either order), gate, bulk, model, l and finger width (w/ng) it
shares; those devices take the fingers in the netlist's order, ng each, a
line with m=N counting as N fingers. Each instance keeps the schematic's
name, w, l, ng and other parameters (rfmode), takes ad, as, pd and ps summed
over its fingers with its drain on the schematic's drain net, and gets
pre_layout=1. Shorted dummies (drain, gate and source on one net, which LVS
drops) and every other line stay as extracted. Fingers that match no device
or do not add up to the schematic's count, a device with no fingers, and a
netlist with no MOS at pre_layout=0 stop it with an error.

    python3 layout/merge_fingers.py --drawn cells IN.spice OUT.spice

### plot.py

Places each built GDS (build/gds/CELL.gds) in one picture, each scaled on
its own (the clamp is a hundred times the area of the esd block), labels it
with its name, drawn size and scale, and renders it with the kit's layer
colours: the blocks but the last in one row at a common height, the last
(the clamp) below them at the row's width.

    python3 layout/plot.py --out doc/plots/layout.png build/gds/sagrin_esd.gds ...

Writes the PNG from the build; exits 2 if a layout is missing or unreadable.

### rules.py

Two of the kit's rules, measured by the project's own script on every
drawn block, as the Sagrin specification asks (section 6, The check), and
a third check of the kit's via enclosure rules:

  LU.b   every part of an N+ area outside a well lies within 20 um of a
         substrate tie
  wide   the space beside a wide line, over a parallel run:
           Metal1     width > 0.30 um, run > 1 um   space >= 0.22 um
           Metal2-5   width > 0.39 um, run > 1 um   space >= 0.24 um
           Metal1-5   width > 10 um,   run > 10 um  space >= 0.60 um
           TopMetal2  width > 5 um,    run > 50 um  space >= 5.0 um
  vias   every Via1 to Via4, TopVia1 and TopVia2 lies wholly inside the
         metal below it and the metal above it. Named by the kit's
         enclosure rule where the kit's deck has one (V1.c to V4.c, TV1.c,
         TV1.d, TV2.c, TV2.d), else VIA.METAL (Via1.Metal2). The kit's
         deck, as the sign-off runs it, does not report a via partly
         outside its metal (see Protection, the nine TopVia2 of C_A); the
         amount of enclosure is left to the deck.

    python3 layout/rules.py build/gds/CELL.gds [...]

Prints each violation with its place (um, in the top cell) and exits 1 if
there is one; exits 2 if a layout is missing, unreadable or empty.

Terms (IHP SG13G2 layers): N+ area = Activ not under pSD, outside NWell;
substrate tie = Activ under pSD, outside NWell and GatPoly, with a contact.
"Within 20 um" grows the ties by 20 um with cut corners (an octagon inside
the circle, so it errs towards a violation). A wide line is the part of the
metal that survives shrinking and regrowing by half the width bound.

### sagrin_clamp.py

The rail clamp drawn with the kit's PCells (cells/sagrin_clamp.sp).

Floor plan (um, x to the right, y up):
  y -38..-10  VSS rail, TopMetal2, 28 um, under the whole block; its port
              at the clamp row's middle
  y  -6..2    each unit's VDD landing: plates Metal1 to TopMetal1 across
              the unit, Via1 to TopVia1 arrays filling them, a TopVia2
              array under the unit's VDD stripe
  y   3..44   clamp NMOS: 20 units at a 46 um pitch, each two rows of
              nmosHV w=625u ng=50 (y 3 to 15.5 and 31.5 to 44) about a
              shared VDD landing, their gate lines G (Metal2 + Metal3)
              beside it; a substrate tie (VSS) under a VSS landing below
              the lower row and above the upper one, built as the VDD one,
              the TopVia2 arrays under the stripes
  y  56..60   the eight damping rppd, each between a unit's tie and its
              C_B bottom plate
  y  62..176  C_B: eight blocks of 2 x 2 MIM of 55 um x 55 um
  y 179..207  VDD rail, TopMetal2, 28 um, its port at the row's middle;
              VDD stripes (18 um) run down from it over the C_B caps to the
              VDD landings, VSS stripes run up from the VSS rail to the VSS
              landings, interleaved 5 um apart.
  y 180..254  C_G: twelve MIMs of 148.5 um x 36 um in two rows from the
              VDD rail up, the lower row's top plates on the rail, the
              upper row's reached by a 28 um TopMetal2 stripe each; bottom
              plates one Metal5 sheet on G, which climbs to it on Metal4
              beside INV3
  x < 0       C_A (2 x 41 um x 82 um), C_T, the six trigger rppd, the three
              inverters, and R_G (rppd, under the lower VSS landings)
Rails and stripes stay under 30 um wide (Slt.c). A VDD stripe ends 4 um
above the VSS rail: the facing run is the stripe's 18 um, under the 50 um
of the wide-line rule.
Run: klayout -zz -r layout/sagrin_clamp.py -rd out=build/gds/sagrin_clamp.gds

### strap_resistance.py

The clamp's drawn strap resistance, pin to units, each side, for the zap
benches (benches/clamp_straps.params, `make straps`).

    python3 layout/strap_resistance.py build/gds/sagrin_clamp.gds --out FILE

The units are the N+ actives crossed by at least 20 gate fingers (the
trigger's NMOS have at most 6). Each side's network: the pin's TopMetal2
(the pin shape under its label as one node) in cells of at most 2 um, the
plates below it that lead down to a unit (one node each; a unit's own
Metal1 on its active is its terminal), and every via between them at the
kit's resistance per via. Each unit draws 1/20 of 1 A, as the units'
channel resistance (about 33 ohm each) shares the current evenly; the
figure is the mean drop from the pin to the units, which is the power the
straps take at 1 A. Plates that lead to no unit (the MIM plates under the
VDD stripes) are left out, so their parallel path is not counted. Lateral
resistance in the plates below TopMetal2 is not counted either: under the
clamp's landings the arrays fill the plates. The figures are the process
specification's targets (sections 2.13 and 2.14); the file notes the
figures at its maximum values too. The benches' Rparasitic adds the
temperature coefficient. Cells of 1 um move the answer by under 0.5%.
Exits 2 with the reason on a missing or unreadable GDS, a missing label or
pin shape, no unit, or a unit that does not reach the pin.

### sagrin_core.py

Draws sagrin_core (ports G1 S1 G2 D2 VDD VSS) with the kit's PCells:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
        klayout -zz -r layout/sagrin_core.py -rd out=build/gds/sagrin_core.gds

From the bottom up: the G1 feed and gate strap, M1 (two nmos rows of 25
fingers of 3 um x 0.18 um, side by side), the S1 bus, the X bus, M2 (one
nmos row of 24 fingers of 5 um x 0.13 um), the G2 strap, the D2 bus and Cd
(cap_cmim 36 um x 36 um, top plate D2, bottom plate VDD); Cex (cap_cmim
8 um x 8 um, G1 to S1) right of M1. ptap1 strips
on three sides tie the substrate (VSS).

Each MOS has its gate bar on one side and both diffusions on the other:
G1 faces away from X and D2 (no drain metal over M1's gate strap, so no
added Cgd for the cascode to multiply), and D2 rises on Metal3 to the tank
while X and S1 stay on Metal2 and Metal1 below it.

### sagrin_esd.py

Draws sagrin_esd (ports RFIN VDD VSS) with the kit's PCells:

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
        klayout -zz -r layout/sagrin_esd.py -rd out=build/gds/sagrin_esd.gds

From the bottom up: the VSS strap over a ptap1 strip, MN (nmosHV, 20
fingers of 5 um), the RFIN bus, MP (pmosHV, 20 fingers of 5 um), the VDD
strap over an ntap1 strip. Both devices turn their drains (the ten stripes
between gates) to the RFIN bus between them, and their gates and sources
(the eleven outer and even stripes) away from it, to their own rail: RFIN
meets no rail on any layer, and the diode current of a zap takes the
shortest way, drain junction to the tie beside it.

## The match sizing's rules

Re{Zi1'} rises from 0 at Ls = 0 to a ceiling and falls beyond it, so up to
two values of Ls match. sizing/match.py takes the smaller one, because the
smaller Re{Zi1} gives the larger input-stage Gm, the lower NF and ESD
penalty, and the smaller, less lossy coil. When the ceiling itself lies
within 0.5 ohm of 50 ohm, root and peak cannot be told apart at that
tolerance, and the peak is taken, where an error in Ls moves Re{Zi1'}
least. A ceiling below 49.5 ohm stops the script with an error that names
it. The search climbs the rising side by secant steps of at most 2.5 times
Ls, closes on a root by the Illinois method once a run lands above the
band, and looks for the peak by golden section once the curve turns down
below it. The chip's match is found by the same search on the drawn
devices' Zi1 at each Ls (signoff's extracted blocks with each device's
fingers merged back into the schematic's instances at pre_layout=1), with
their C_ESD in C_P, because that form is the kit's model of the devices as
drawn; the lossless S11 of that match is printed on signoff's netlist, on
the per-finger pre_layout=1 bound, on the drawn devices and on the
schematic. C_PAD, the RFIN route load and Ld are printed by ngspice from the
top cell (sizing/top.sp), so the route load carries the corner's scaling
of parasitic capacitors. C_ESD is printed by ngspice as Im(Y)/w at G1's
bias.

## Layout and bench notes

These explanations stood in the sources and were moved here, where the
sources now carry short labels.

### sagrin_core.py, the G1 gate bus

A Metal1 strap runs over both rows' poly bars with a Metal2 strap on it,
joined by a 32 x 2 Via1 array at each row's middle, and a 2 um Metal2 feed
comes down from the strap's centre to the G1 port, so the rows are fed at
the strap's middle. layout/gate_resistance.py reads the whole path from the
GDS (fingers, neck, bar, contacts, Metal1, Via1 and Metal2): 1.468 ohm for
M1, of which the metal and vias take 0.30 ohm (cells/gate_resistance.params,
`make gates`). The top cell's XRgb carries it with 0.1 ohm estimated for
the undrawn route from the pad.

### sagrin_bias_block.sp

The board's reference current {iref} comes from the supply through 1 kohm
into IREF, and {vdd} reaches VDD through the 1 nH, 0.2 ohm bond wire. ISNK
is held by the follower as a Thevenin source, 40 ohm (its 1/gm near 25 mS)
behind vdd - 0.52 V, which puts ISNK near vdd - 0.6 V at 2 mA. The top's
operating point (schematic) reads ISNK 0.60, 0.52 and 0.66 V at tt, ss_hot
and ff_cold, and the deck tracks it within 20 mV. G1 and G2 carry roughly
M1's and M2's gate capacitance. They draw no DC current, so these loads do
not enter the figures.

### sagrin_clamp_block.sp

The step of the zap bench (1 A, 10 ns rise, held 100 ns, then off) goes
into the floating VDD pin of sagrin_clamp alone. Every node starts at 0 V
and no supply is connected, since an unpowered part under a zap has its VDD
pin open, so the corner's vdd does not enter. The step reaches the clamp
through the pad-to-clamp strap and returns from its VSS through the VSS
strap, each at the zap bench's hand estimate of 0.15 ohm (about 10 squares
of TopMetal2 plus the via stack, because extraction gives capacitance
only), written as the kit's Rparasitic with the aluminium temperature
coefficient. vdd_peak_v is the VDD pin against the board ground, straps
included, taken as the peak over the whole run (vecmax), so no measure
that can fail makes it. clamp_gate_peak_v shows that the clamp's trigger
fired.

### sagrin_core_block.sp

The core runs with its coils: Ls = ls_esd (Q = qls) from S1 to VSS, Ld =
1.9 nH (Q = qld) from VDD to D2, and the follower's gate (about 70 fF) on
D2. The supply {vdd} comes through the 1 nH, 0.2 ohm bond wire onto 50 pF
of on-die decap (the clamp's). G2 sits at VDD through R_CAS (11 kohm) and
is held there at RF by C_CAS (1.3 pF), as the bias block does. G1 gets its
DC level as in the chip: {iref} into a diode of MB's size (2 fingers of
M1's 3 um x 0.18 um finger), whose gate feeds G1 through R_B (30 kohm),
with C_B (1.3 pF) on it. A 1 A AC current into G1 reads Zi1 = V(G1) with
R_B's shunt in it, as the sizing script takes it. id_ma is the current in
Ls, which is M1's drain current.

### sagrin_esd_block.sp

RFIN is held near G1's DC level (0.5 V) through the 50 ohm source with 1 V
of AC on it. VDD comes from {vdd} through the 1 nH, 0.2 ohm bond wire and
is held at RF by 50 pF of on-die decap (the clamp's). The admittance into
RFIN is Y = I/V(RFIN), with I the source's current through its 50 ohm.
c_esd_ff = Im(Y)/w at 2.45 GHz is the shunt that the input match absorbs
and g_esd_us = Re(Y) its loss. At the operating point, esd_vdd_leak_na is
what the cell draws from VDD and esd_rfin_leak_na what it takes from RFIN.

### sagrin_lna.sv, the model's ports

rf_in is the source's available voltage (half its EMF, as across a matched
50 ohm input) and rf_out the voltage across the 50 ohm load. rf_out is then
S21 times rf_in in small signal, and gain_db is the transducer gain.

### rules.py, the wide-metal pairs

A space counts against a wide-metal rule when the two edges face each
other over more than the rule's run and either edge touches a wide line.
Two narrow lines side by side are not judged by this check.

### nfpen.py and noise_shares.py, what the benches read

nfpen drives the board port from a 50 ohm source of 1 V EMF. The port
voltage is V_emf Zin/(Zin + Z0), so S11 = (Zin - Z0)/(Zin + Z0) is
2 V_port/V_emf - 1. The NF is 1 + inoise^2/(4 k T0 Rs) in dB, with inoise
the input-referred noise at the source's EMF of every generator but the
source.

noise_shares labels each generator by its instance path below the top,
without the fingers' numbers: onoise_n.xdut.xcore.xm1_07.nsg13_lv_nmos
becomes core_m1 and onoise_r.xlg.r1 becomes lg, so a device drawn as one
instance a finger is counted once. An extracted MOS (xcore.x24) takes its
gate net from the netlist instead (core_g1, every finger of M1).

### model.py, the transistor decks

The model bench runs the sign-off's sp, noise and p1db decks on the
corner's netlist. Each deck's include of the top cell becomes the netlist
and the top cell's own lines, its other includes become absolute, and the
corner's header goes after the deck's default .params, so the corner's
values win.

## Device forms and the drawn gate resistance

**The schematic's RF devices did not carry the drawn devices' capacitance
and gate resistance.**
Symptom: M1 as one rfmode=1 instance a finger at pre_layout=1 reads Cgg
327.2 fF at 2.45 GHz, where the kit's model of the drawn PCells (2 x ng=25)
reads 245.3 fF at rfmode=0 and 261.0 fF at rfmode=1; the drawn PCells under
rfmode=1 read Re{Z} 22.2 ohm into the gate, where the drawn gate has
1.47 ohm (make forms, below; the kit's model at the chip's tt operating
point, schematic).
Cause: under rfmode=1 the kit adds two terms once an instance, whatever
its ng: 40 ohm of gate resistance (rgo) and 40 nm of charge length for
ng < 3. One instance a finger counts the charge length 50 times on M1;
one instance of many fingers carries rgo that no drawn gate has.
Fix: each RF device is written as its drawn PCells at rfmode=0 (the
schematic's cells), and the drawn gate resistance, read from the core's
GDS, is a resistor in the top cell.

### The drawn gate resistance

layout/gate_resistance.py (make gates; make gate-params commits
cells/gate_resistance.params) traces each gate's net from its port label
through Metal2, Via1, Metal1 and the contacts to the gate poly, and sums,
at the SG13G2 Process Specification's target figures (sections 2.7, 2.13
and 2.14), each finger as a line fed from one end (Rsh W/3L), the poly
between the active and the bar, the bar from the finger to its contacts,
the contacts, and the metal in cells of 0.1 um solved as a network with
every finger drawing an equal share. The table below gives its figures
for the committed core, against the hand estimates that stood before.

| Gate | Fingers | Fingers' poly | Neck, bar, contacts | Metal and vias | Total | Hand estimate |
|---|---|---|---|---|---|---|
| M1 (G1) | 50 of 3 um x 0.18 um | 0.778 | 0.391 | 0.300 | 1.468 ohm | 1.10 ohm |
| M2 (G2) | 24 of 5 um x 0.13 um | 3.739 | 0.954 | 0.470 | 5.162 ohm | 4.60 ohm |
| M3, planned | 32 of 5 um x 0.13 um | 2.804 | 0.715 | 0.470 (M2's) | 3.989 ohm | 3.40 ohm |

M3 is an estimate until the buffer is drawn: its planned fingers with M2's
neck, bar, contacts and strap. M1's strap and vias come to 0.30 ohm,
above the 0.2 ohm that the gate bus note under Layout and bench notes
estimated without its vias. At the specification's maximum figures the
totals are 1.773, 5.874 and 4.549 ohm. With these values the chip on
signoff's extracted blocks (buffer on its schematic) gives NF 1.645 dB,
S21 14.55 dB and S11 -17.91 dB over the band at the nominal pad, -14.83 dB
at 0.8 times it, at tt (`make extract`, then `signoff sim
signoff/sagrin.toml sp noise --corner tt --samples 0 -j 2 --out build/x`).

### M1's and the ESD's capacitance in each form

`make forms` runs benches/forms.sp: an operating point of the chip's
schematic at tt (G1 0.5977 V, S1 18.3 mV, X 0.5213 V), then each form of
M1 at that bias with S1 and X at AC ground, and each form of the ESD with
RFIN at G1's level. The record is docs/records/forms-tt.txt (the kit's
model, 2026-12-24); its figures are these.

| Form of M1 | Cgg, fF | Re{Z}, ohm |
|---|---|---|
| signoff's netlist: 50 x ng=1, rfmode=0, pre_layout=0 | 242.3 | 0.48 |
| per-finger bound: 50 x ng=1, rfmode=0, pre_layout=1 | 302.7 | 0.48 |
| drawn PCells, rfmode=1 | 261.0 | 22.25 |
| drawn PCells, rfmode=0, with r_gate_m1 (the chosen form) | 245.3 | 1.95 |
| drawn PCells, rfmode=0, alone | 245.3 | 0.48 |
| earlier per finger, rfmode=1, pre_layout=0 | 243.8 | 2.74 |
| earlier per finger, rfmode=1, pre_layout=1 | 327.2 | 2.43 |
| units, 10 x ng=5, rfmode=1 | 265.6 | 5.52 |

C_ESD is 57.7 fF per finger at pre_layout=0 (signoff's netlist), 85.6 fF
per finger at pre_layout=1 and 73.5 fF as the schematic's ng=20 PCells.
The 0.48 ohm that every rfmode=0 form shows is the model's own
silicide-to-poly term (rint), which the drawn figure above does not hold,
so the chosen form's 1.95 ohm is the drawn 1.468 ohm and that term.

### The run that chose the form

Four forms of M1, M2 and M3 were run at tt on the schematic with the
committed match, each in a scratch copy of the tree with only its cells
changed (`signoff sim signoff/sagrin.toml sp noise --corner tt --samples 0
-j 2 --schematic --out RUN`, run folders run_a to run_d beside the copies,
not kept): (a) the drawn PCells at rfmode=0 with the drawn gate resistance
above as resistors; (b) units of ng=5 under rfmode=1 (M1 10 x ng=5, M2
8 x ng=3, M3 8 x ng=4), whose gate resistance is rgo over the count, with
no extra resistor (1 mohm); (c) the drawn PCells under rfmode=1, no extra
resistor; (d) the earlier schematic of one rfmode=1 instance a finger,
with its 0.3 ohm gate bus. Cgg is M1's from make forms against the drawn
PCells' model at rfmode=0 (245.3 fF) and rfmode=1 (261.0 fF); the gate
resistance is M1's Re{Z} from make forms against the chosen form's
1.95 ohm.

| Form | NF, dB | S11 at the nominal pad, dB | S11 worst of the three pads, dB | S21, dB | M1's Cgg against the PCells' model | M1's gate resistance |
|---|---|---|---|---|---|---|
| (a) PCells, rfmode=0, drawn resistance | 1.666 | -12.69 | -10.88 | 14.47 | 0.0% / -6.0% | the GDS figure |
| (b) units of ng=5, rfmode=1 | 1.834 | -15.39 | -12.95 | 14.13 | +8.3% / +1.7% | 2.8 times |
| (c) PCells, rfmode=1 | 2.421 | -15.81 | -13.26 | 13.65 | +6.4% / 0.0% | 11.4 times |
| (d) one instance a finger, rfmode=1 | 1.976 | -18.24 | -16.11 | 13.51 | +33.4% / +25.3% | 1.4 times |

Form (a) is kept: it is the only one whose gate resistance is the drawn
one, and its Cgg is the kit's rfmode=0 model of the drawn PCells. Under
(b) M2's and M3's rgo over the count (5.0 ohm each) happen to lie near
their drawn 5.16 and 3.99 ohm, but M1's 4.0 ohm is 2.7 times its drawn
1.47 ohm, and its NF is 0.17 dB higher. The form gives up the kit's
non-quasi-static channel and its RF charge terms (rfmode=1 only): M1's Cgg
is 6.0% under the same PCells at rfmode=1, so the 3% that the chosen form
holds is against the rfmode=0 model. The committed match is centred on
the mean of signoff's netlist and the per-finger pre_layout=1 bound, so (a)
sits off centre on the schematic (-10.88 dB at 0.8 times the pad) until
the match is sized again on the drawn devices, as the next section does.

## The match centred on the drawn devices

The chip's match is now sized on the drawn devices: signoff's extracted
netlist with each device's fingers merged back into the schematic's
instances at pre_layout=1, Magic's wiring kept (layout/merge_fingers.py
--drawn, through sizing/netlist_forms.py). The bench drawn runs the sp,
noise, nfmin and cin decks on that form, as fullcap does on the per-finger
pre_layout=1 bound. The attempts are docs/attempts/drawn_match-1.md to
-4.md.

**No match on the drawn devices with Cex 8 um.** Symptom: sizing/match.py
centred on the drawn devices stopped at a Re{Zi1'} ceiling of 47.9 ohm (Ls
3.25 nH, C_P 218 fF) at tt. Cause: the match was centred before on the
mean of signoff's netlist and the pre_layout=1 bound, whose M1 carries
more gate capacitance than the drawn PCells at rfmode=0, so the shunt at
G1 stood closer to its limit against Cgs than it seemed. Fix: Cex 11 um
(183 fF) puts the ceiling above 50 ohm; 9 um still gave 49.1 ohm.

**The penalty over 0.25 dB with the larger Cex.** Symptom: nfpen at tt read
0.2561 dB with Cex 10 um and Ld 1.9 nH (schematic). Cause: Cex lowers the
input stage's fT, so M1's share and, through the lower Gm, every later share
grow, more in the product than in the no-ESD reference. Fix: Ld 2.2 nH with
Cd 33.3 um, whose larger tank impedance cuts the shares of Ld's loss and of
the buffer: 0.2317 dB with Cex 11 um.

**NF 0.10 dB off NFmin.** Symptom: with Cex 10 um and Ld 2.2 nH the drawn
devices read NF 1.784 dB against NFmin 1.683 dB at tt. Cause: the optimum
source at the board port was 67.0 - j19.3 ohm (the sp analysis's noise
parameters), above the 50 ohm that the power match presents. Fix: Cex
11 um lowers the optimum resistance: 1.678 against 1.613 dB.

**A tank tuned high.** Symptom: with Ld 2.2 nH and Cd 33 um, S21 peaked at
2.475 GHz and the penalty read 0.2432 dB. Cause: Cd scaled from 36 um by
the inductance alone left the tank's fixed capacitance out. Fix: Cd 33.3 um
centres the peak on 2.45 GHz, and the penalty falls by 0.011 dB.

**NFmin at the circuit's temperature.** Symptom: the nfmin deck's fixture,
a matched 6.02 dB pad at 85 C, read 6.02 dB where a 290 K source gives
6.73 dB. Cause: ngspice's sp noise takes the source at the circuit's
temperature. Fix: the deck scales F - 1 by T/290 K, T read from a resistor
of the circuit; its NF at 50 ohm then equals the noise deck's to 0.1 mdB on
every netlist, and the bench takes NFmin only when the two agree within
0.01 dB.

**cin at the tt bias at every corner.** Symptom: benches/cin.sp held G1 at
a typed 0.598 V at every corner (review R-15). Fix: the deck runs the
chip's operating point and holds G1, S1, G2, D2, RFIN and VDD there; a drive
that took no bias from the chip prints no figure.

**The gate resistors undefined in nfpen and the sizing.** Symptom:
"Undefined parameter [r_gate_m1]" in nfpen and in every Zi1 run of the
sizing script. Cause: the top's gate resistors read
cells/gate_resistance.params, which the top includes, but both scripts copy
the top's lines without its includes. Fix: both include it.

The adopted design (Cex 11 um, Ld 2.2 nH, Cd 33.3 um, Ls 2.575 nH, L_G
7.929 nH) reads as follows at every corner, S11 at the worst of the three
pads (`signoff sim signoff/sagrin.toml BENCH --corner C --samples 0 -j 2`,
one bench and one corner a run, 2026-12-24; sp and noise on signoff's
netlist, fullcap on the per-finger pre_layout=1 bound, drawn on the drawn
devices, all from the extracted blocks with the buffer on its schematic).

| Corner | Netlist | S11 | S21 | NF | NFmin | K | G1 | C_ESD |
|---|---|---|---|---|---|---|---|---|
| tt | signoff's | -18.31 dB | 15.63 dB | 1.618 dB | | 17.35 | 512.7 fF | 82.3 fF |
| tt | bound | -14.15 dB | 14.75 dB | 1.887 dB | 1.750 dB | 17.09 | 589.0 fF | 110.1 fF |
| tt | drawn | -19.12 dB | 15.68 dB | 1.678 dB | 1.613 dB | 16.63 | 507.7 fF | 98.0 fF |
| ss_hot | signoff's | -18.55 dB | 13.51 dB | 2.039 dB | | 19.36 | 485.3 fF | 84.8 fF |
| ss_hot | bound | -12.13 dB | 12.95 dB | 2.350 dB | 2.206 dB | 19.13 | 558.4 fF | 112.1 fF |
| ss_hot | drawn | -19.09 dB | 13.34 dB | 2.114 dB | 2.057 dB | 19.01 | 478.5 fF | 99.8 fF |
| ss_cold | signoff's | -17.82 dB | 14.08 dB | 1.364 dB | | 15.65 | 537.2 fF | 83.4 fF |
| ss_cold | bound | -14.88 dB | 13.09 dB | 1.607 dB | 1.471 dB | 15.65 | 614.7 fF | 110.7 fF |
| ss_cold | drawn | -19.32 dB | 14.21 dB | 1.419 dB | 1.350 dB | 14.77 | 532.9 fF | 98.5 fF |
| ff_cold | signoff's | -15.73 dB | 14.41 dB | 1.291 dB | | 14.86 | 545.5 fF | 80.1 fF |
| ff_cold | bound | -16.47 dB | 13.42 dB | 1.519 dB | 1.396 dB | 14.65 | 626.3 fF | 108.6 fF |
| ff_cold | drawn | -17.25 dB | 14.53 dB | 1.342 dB | 1.278 dB | 13.97 | 543.4 fF | 96.7 fF |
| ff_hot | signoff's | -16.57 dB | 14.25 dB | 1.906 dB | | 17.28 | 491.9 fF | 81.2 fF |
| ff_hot | bound | -12.90 dB | 13.70 dB | 2.194 dB | 2.062 dB | 16.91 | 567.6 fF | 109.6 fF |
| ff_hot | drawn | -17.29 dB | 14.11 dB | 1.974 dB | 1.918 dB | 17.01 | 487.1 fF | 97.6 fF |

G1 is G1's capacitance from benches/cin.sp (M1, Cex and the wiring, S1, G2
and D2 at AC ground, each corner's own bias); the signoff's rows of G1 and
C_ESD come from the same bench's run on signoff's netlist. nfpen at tt
(schematic, both variants) read a penalty of 0.2317 dB.

The match committed with this table was not the one its sources give:
rebuilt by `make sizing` it is Ls 2.564 nH and L_G 7.921 nH
(cells/match.params, 2026-12-25; see "The committed match not rebuilt"
below). The sign-off's figures of that design are the datasheet's.

## The low-voltage devices under the RFIN zap

zapin now prints every lv device's peak Vds, Vgs and Vgd magnitudes in each
of its four modes and the rail at the pins; zap adds M1's Vds and Vgd. The
attempts are docs/attempts/zapin-1.md to -3.md.

**Every stack over 1.5 V once the route was back in the benches.** Symptom:
with the clamp's drawn straps and the route's 0.15 ohm a side moved to the
clamp's side of the pins' nets, where the blocks see the pin, the 10 mm
clamp read 2.48 V on M1's Vds and 2.45 V on M4's Vgd in ND, 1.65 V on M2
and 1.52 V on M3 in PS, and 1.56 V on M1's Vds under the 1 A step, at tt
(`signoff sim signoff/sagrin.toml zap zapin --corner tt --samples 0`,
extracted blocks). Cause: the rail reached 2.85 V in ND, and each stack
stands across it with one device off. Fix: the clamp NMOS 25 mm, with
C_G 48 pF from VDD lifting its gate before the inverters have a supply and
R_G 40 kohm holding it off unpowered: the rail 1.89 V at tt, 2.15 V at
ss_hot, and zapin_m3, m1_vds_zap and m1_vgd_zap met at every corner. Then
C_G 96 pF: the rail 2.07 V at ss_hot and zapin_m2 met at every corner
(1.48 V at ss_hot).

**The rail does not follow the clamp's size.** Symptom: the clamp's
fingers times 1.6 (40 mm) left the ND rail at 2.15 V at ss_hot. Cause: the
rail peaks at 2 ns, on the HBM edge, while the clamp's gate is still 0.7 V
under the rail; with the gate tied to the rail the peak is 1.90 V, of which
about 0.47 V is the route's estimate and the straps. Fix: twice the gate
coupling (C_G 96 pF) takes the rail to 2.07 V and meets zapin_m2; zapin_m1
(1.60 V at ss_hot) stays on signoff/pending.

**M4's gate pulled below VSS.** Symptom: zapin_m4 2.35 V (ND, ss_hot; 2.33 V with C_G 96 pF), of
which 0.79 V is M4's gate below VSS. Cause: G1 follows RFIN below VSS and
draws IREF through R_B until MB's drain junction conducts, while ISNK,
charged through M3 at the rail's peak, has no path down with M4 off. Fix
tried: M4's gate behind 200 kohm and 10 pF (1.65 V); not adopted, since
ISNK's own 1.56 V above VSS still misses; the row stays on
signoff/pending.

**A planted slip that the design had outgrown.** Symptom: the fault
ld_copied_from_ls (Ld at Ls's value) passed model_gain_tt with 12.2 dB at
tt (`signoff sim signoff/sagrin.toml model --corner tt` on a patched
copy). Cause: with Ls 2.58 nH the copied value is only 17% above Ld's
2.2 nH, the tank moves to about 2.25 GHz, and S21 at 2.45 GHz keeps 2 dB
over its limit. Fix: the project row s21_band holds S21's least over 2.40
to 2.50 GHz to the same 10 dB (the nominal design's least is 12.3 dB, at
ss_hot); the slip reads 9.0 dB there at ff_cold.

**The zap benches' fixtures on the old nodes.** Symptom: twelve fixture
tests failed with "vector vpin is not available" after the benches were
rewritten. Cause: the fixtures drove the old pin node and gate names.
Fix: the fixtures drive the nodes that the benches read now.

**The straps' parameters beside the benches.** Symptom: the top cell
included ../benches/clamp_straps.params once the straps moved into it.
Cause: the file was written for the benches. Fix: it lives in cells/
with the other generated parameter files, and `make strap-params` writes
it there.

**The clamp's gate read against the VSS pin.** Symptom: with the route and
straps between the pins and the clamp, zap's clamp_gate_peak_v and
zapin's clamp timing read the gate against the VSS pin, about 0.18 V under
the units' own source at 1 A. Cause: the benches were written when the
clamp sat on the pins. Fix: both read the gate against the units' source
(xclamp.vsc) and zapin's hold against the units' rail; clamp_fires reads
1.04 V at ff_cold (`signoff sim signoff/sagrin.toml zap zapin --corner
tt,ss_hot,ff_hot,ss_cold,ff_cold --samples 0`, extracted blocks).

**Gate to bulk of M2 and M3 is not judged.** M1's gate to bulk is judged
(m1_gate_zap) because M1 is off under a PS zap with its gate at RFIN. M2
and M3 have their bulk on VSS too, and G3 - VSS can exceed G3 - ISNK; but
under the zaps both conduct while their gate is high, and the channel then
holds the oxide at Vgs and Vgd, which the rows judge. Not printed; to be
read if a zap mode is found with either device off and its gate high.

**The committed match not rebuilt.** Symptom: the clean-clone CI run
ended SIGNOFF FAIL on rebuilt: cells/match.params differed from the one
`make sizing` built (Ls 2.5751 against 2.5638 nH, ls_esd_sch 1.8754
against 1.8689 nH). Cause: the file committed with the match centred on
the drawn devices was not rebuilt after the last change to its sources in
that work; which change, is not traced. The route, the straps and C_G have
no part in it: the schematic sizing (`python3 sizing/match.py` without
--extracted) gives the same file on the top and clamp before and after
them (2026-12-25). Fix: the rebuilt match.params committed; `make params`
after any change to the cells that the sizing reads.

## The differential chip

Figures here are from `signoff sim signoff/sagrin_diff.toml BENCH --corner
C --samples 0` of 2026-12-25, with esd, core, bias2 and clamp extracted
and the decap and buffer on their schematics unless said otherwise.

**The supply loop at twice the impedance.** Symptom: the first
differential chip, with the clamp's decap alone behind the one bond wire,
read |Z(VDD)| 3.59 ohm at tt, so 7.2 ohm for each half in the common mode
against 5 ohm. Cause: both halves' common-mode current returns through
the same wire and decap. A second bond wire alone gave 3.0 ohm at ss_hot;
lower damping resistance on more MIM made the resonance worse (3.3 to
3.9 ohm), since the clamp's 3.1 ohm damping is already near sqrt(L/C) for
1 nH. A MIM decap of 288 pF behind 3.1 ohm met the row (2.16 ohm at
ss_hot, scratch runs on copies of the sp deck), but it was drawn and
failed the kit's recommended MIM area for a chip (MIM.gR, 174,800 um2):
the decap alone held 193,600 um2. Fix: a second VDD pad with its own bond
wire in every differential bench, and sagrin_decap as eight thick-oxide
NMOS branches with 1 um channels (a 10 um channel gave 0.6 ohm more, its
channel resistance in series with each branch), each behind an rppd to
VSS. The first cut (17,200 um2 of gate behind 12.5 ohm) read twice
|Z(VDD)| 4.33 ohm at tt and 4.38 ohm at ss_hot on its schematic; the
drawn cell is larger (below).

**The decap's capacitance half the sizing's, its damping four times.**
Symptom: the decap's block bench read 77.7 pF and 5.9 ohm at tt on the
schematic against about 140 pF and 1.6 ohm. Causes: the thick oxide is
7.4 nm, about 4.7 fF/um2 in inversion, not the 8 fF/um2 assumed; and the
kit's hv NMOS model puts a fixed 35 ohm of gate resistance on every
instance whatever its ng, 4.4 ohm over eight instances, which signoff's
per-finger extraction would not have shown. Fix: 38,400 um2 of gate (four
PCells of 120 fingers of 10 um x 1 um a branch), each PCell written as its
fingers (ng=1, m=120 on the kit's device), which leaves about 0.1 ohm a
branch as drawn; LVS reads the m (a deliberate m=100 failed it). Then
the extracted damping read 1.41 ohm at tt, since the gates' bulk
capacitance and 4.5 pF of wiring sit across the branches: the rppd went
from 12.5 to 13.3 ohm (w=15u). An RC extraction of the block (scratch
configuration, 7 minutes, not in CI) added 0.18 ohm of wiring, mostly
VSS ties with single vias; the rppd's VSS heads now climb to Metal3
through via arrays (0.157 ohm left). `signoff run
signoff/sagrin_decap.toml`: 177.5 pF and 1.50 ohm at tt, 168.5 pF and
1.36 ohm at ss_hot, extracted.

**Every decap finger an instance slowed each run.** Symptom: with the
decap taken from its layout, one sp run of the differential chip at tt
took about 2 minutes instead of seconds, and the whole configuration ran
far past its earlier 5 minutes (stopped, not timed). Cause: Magic writes
each of the decap's 3,840 fingers as its own instance. Fix: `make extract`
merges the decap's parallel fingers (layout/merge_fingers.py, m = count,
24 instances), as the clamp's, and the chip's configuration names the
merged netlist; the decap's own configuration keeps Magic's.

**The drawn-device form could not find the decap's branches.** Symptom:
the drawn bench of the differential chip stopped: "finger X0 (net_0_0 VDD
net_0_0 VSS sg13_hv_nmos) matches no device of the schematic's
sagrin_decap". First it had refused the schematic's m= on the kit's MOS.
Cause: the branch nodes were unlabelled, so Magic named them net_0_0 and
so on, and the form matches fingers to the schematic's devices by net
name; and the form had been written for schematics without m=. Fix: the
decap's script labels each branch node B1 to B8 on Metal2, and the form
counts a kit MOS's m= as that many PCells (tests: a three-finger case
into m=3, and fingers that do not divide).

**The bias block's centroid check.** A slip in sagrin_bias2's role list
stops the layout script on its own centroid check before LVS could see
it, so the block's planted fault opens the P sink's drain strips
instead (bias2_p_drains_open, caught by LVS). A bench test that removed
the follower's series resistor from the fixture, meant to leave no
operating point, read the node's level as a 17 mA current: it stays in
as a listed miss, and the failed-operating-point tests use a node with no
DC solution.

**The recommended MIM area is passed on the single-ended chip too.** The
clamp holds 171,040 um2 of MIM (C_T, C_G and the damped decap), the core
1,230, the bias block 1,800 and the buffer's C_OUT, undrawn, about 5,300:
about 179,400 um2 in all, 2.6% over MIM.gR, and the differential chip
about 186,000 um2 before its decap. Each block's DRC passes, since the
rule counts one block at a time, and no top cell is drawn. Not fixed: the
clamp's C_G and decap would move to thick-oxide gates, a redesign of the
clamp.

**Sdd21 0.44 dB above the single-ended S21.** Symptom: at tt Sdd21 read
16.06 dB and func's differential gain 15.97 dB, against 15.62 and
15.52 dB single-ended, where the benches' self-check expects agreement
within 0.1 dB. Cause: the shared G2 is a virtual ground for the
differential mode, while the single-ended chip's G2 sits behind C_CAS's
48 ohm at 2.45 GHz, so the single-ended cascode loses gain through M2's
gate and the differential chip's halves couple through G2 (S41 −10.7 dB
at tt). With 60 pF added from G2 to VDD in a scratch run, each half alone
read 16.09 dB and Sdd21 16.06 dB. Fix: none in the product, since the
differential mode is the better one. The benches' self-check runs on
copies with G2 held by 1 nF in both tops (tests/cases/diff/
g2_held_top.patch, `make diff-checks`), where the two chips agree within
0.1 dB; the single-ended chip could gain about 0.45 dB of S21 from a
larger C_CAS, not done.

**ip1db 3.2 dB above, not 3 dB.** Symptom: with G2 held in both chips
the differential ip1db in total available power sits 3.25 dB above the
single-ended one with 60 pF on G2 (p1db at tt on copies) and 3.20 dB with
1 nF (`make diff-checks`, docs/records/diff-checks-tt.txt).
Cause: the single-ended tank current returns through the bond wire and
the die's supply, while the halves' currents cancel there; holding VDD
by 1 nF in both chips as well (g2_vdd_held.patch) gives 3.09 dB. The last
0.09 dB is not traced. Fix: none; the differential chip compresses a
little later than two single-ended chips would.

**Icarus read a carriage return as the letter r.** Symptom: with r0_ohm
added to the model's parameter table, Icarus stopped on "unknown name
'0_ohm'" while Verilator read the table. Cause: the table reader's
is_space compared each byte with the literal "\r", which Icarus takes for
the letter r, so every name beginning with r lost its first letter. Fix:
the reader compares with 13.

**A stopped transient could print a gain.** Symptom: a fixture run of
func_diff that stopped at 12 us printed gain_db = -inf. Cause: `meas
integ` over a window past the end of the run gives 0 or part of the
integral and does not fail. Fix: func_diff and the single-ended func.sp
print nothing from a transient that stopped short (the single-ended deck
had hidden it only because g1_drift_mv shares gain_db's print line).

**A worst of two halves could read one half.** Built with vector(2), a
missing half stays 0 and the worst reads the other half. zap_diff takes
(a + b + |a - b|)/2, which is undefined when either half is, and each
group of figures is printed on its own line, so one missing vector drops
only its own group.

**The bias-block patch did not reach the single-ended chip.** Symptom: a
capacitor added from G2 to VDD in cells/sagrin_bias.sp left the
single-ended S21 at 15.618 dB while nfpen moved. Cause: the sign-off
replaces the drawn sagrin_bias's schematic with its extracted netlist, so
a schematic edit of a drawn block never reaches the sign-off's benches.
Fix: the planted copies change the tops.
