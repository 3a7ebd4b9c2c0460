# Sagrin: 2.4 GHz LNA with an ESD-absorbing input match

IHP SG13G2, 1.2 V. This datasheet describes the IP as judged by `signoff
run` on every configuration in signoff/. The tables of sections 4, 7 and 10
are typed out of that run by docs/results_table.py, and the plots are drawn
from it by docs/plots.py. Each table and plot names its run and netlist.

## 1. Description

Sagrin is a low-noise amplifier for a low-power 2.4 GHz receiver. It is an
inductively degenerated cascode on sg13_lv devices, followed by a source
follower that drives the passive mixer's input, with thick-oxide ESD
diodes on RFIN and an RC-triggered rail clamp on VDD.

The input match takes the pad and ESD capacitance in. The input stage's
Re{Zi1} = gm·Ls/Cgs is designed above 50 ohm (the core block's re_zi1
row in section 7). The pad and ESD capacitance C_P shunting the gate then
brings Re{Zi1'} = Re{1/(1/Zi1 + jωC_P)} down to 50 ohm, and the off-chip
gate coil L_G cancels the reactance left. No part in the input path exists only to
deal with the ESD capacitance. The method is that of "New Matching
Methodology of Low-Noise Amplifier with ESD Protection" (B.-S. Huang and
M.-D. Ker), Section III, with the ω on C_P restored that its printed
formula drops:

    Zi1 = R1 + jX1,  R1 = gm·Ls/Cgs,  X1 = ωLs − 1/(ωCgs),  M = R1² + X1²
    Re{Zi1'} = R1·M / (R1² + (X1 − ωC_P·M)²)

sizing/match.py solves this for Ls from AC runs of the core and sets L_G.
Its results are in cells/match.params.

```
 board                          chip: sagrin (RFIN RFOUT IREF VDD VSS)
 50 ohm ─ C_DCB ─ L_G ─┬─ RFIN ═ G1 ─┬──────────┬─ M1 ─ M2 ─ D2 ─┬─ Ld (Q 8) ─ VDD
        10 pF   (Q 30) C_PAD      sagrin_esd   R_B   |      |    └─ Cd ─────┘
                       │        (to VDD, VSS)  │    S1     G2=VDD      │
                      VSS                      │    Ls (Q 10)          └─ M3 follower ─ C_OUT ─ RFOUT ─ 50 ohm ∥ 150 fF
                                 sagrin_bias ──┘ (MB, R_B, R_CAS, C_CAS, M4 sink) ─ IREF (200 uA)
 VDD pin ─ 1 nH, 0.2 ohm ─ supply          sagrin_clamp: RC trigger, hv inverters, 25 mm hv NMOS, C_G, damped 155 pF decap
```

The blocks are listed in the following table.

| Block | What it is | View |
|---|---|---|
| sagrin_esd | drain junctions of 100 um sg13_hv PMOS and NMOS, held off, RFIN to VDD and VSS | drawn |
| sagrin_core | M1 (two PCells of 25 fingers of 3 um x 0.18 um), M2 (one PCell of 24 fingers of 5 um x 0.13 um), both at rfmode=0 with their drawn gate resistance in the top; Cex 11 um from G1 to S1, Cd 33.3 um across Ld | drawn |
| sagrin_bias | mirror MB to M1 through R_B (rhigh, 36 kohm), M4 sink of the follower, R_CAS and C_CAS to VDD | drawn |
| sagrin_clamp | RC trigger (rppd, MIM), three sg13_hv inverters, 25 mm sg13_hv clamp NMOS (20 units of two rows of 50 fingers), C_G 96 pF from VDD to its gate with R_G 40 kohm to VSS, damped decap; 0.065 ohm drawn strap path pin to pin | drawn |
| sagrin_buffer | M3 source follower (two PCells of 16 fingers of 5 um x 0.13 um, rfmode=0, as its layout will be), C_OUT | schematic, wire loads estimated |
| Ls, Ld | lumped coils of Q 10 and 8 (the kit has no inductor model) | schematic |

Sagrin has no logic. No logic bench, OpenROAD flow, timing slack or logic
fault applies to it.

## 2. Pins

RFIN, VDD and VSS are pads. IREF and RFOUT are on-chip nets that connect
to the receiver's bias generator and mixer, as the following table shows.

| Pin | Kind | Function |
|---|---|---|
| RFIN | pad | LNA input, M1's gate through its bus; ESD diodes to VDD and VSS |
| VDD | pad | 1.2 V supply through the bond wire; rail clamp and decap |
| VSS | pad | ground |
| IREF | on-chip net | 200 uA bias reference from the receiver; no ESD protection |
| RFOUT | on-chip net | follower output into the mixer (50 ohm and 150 fF); no ESD protection |

A product that bonds IREF or RFOUT out must add a diode pair on it. A 2 kV
zap into IREF would put 1.33 A through MB's drain.

## 3. Operating conditions

Every figure of this datasheet holds under the conditions of the following
table, which are also the sign-off benches' conditions.

| Condition | Value |
|---|---|
| Supply VDD | 1.14 to 1.26 V (1.20 V typical), through a 1 nH, 0.2 ohm bond wire |
| Temperature | −40 to 85 °C |
| Source | 50 ohm, 10 pF DC block, off-chip L_G of Q 30 (7.92 nH, lg_esd) |
| Pad capacitance C_PAD | 100 fF (80 to 120 fF in the S11 row) |
| Load | 50 ohm in parallel with 150 fF (the mixer's input) |
| IREF | 200 uA from the receiver |
| Current | core 4 mA, follower 2 mA, mirror 0.2 mA |
| Coils | Ls 2.56 nH (ls_esd) at Q 10, Ld 2.2 nH (sagrin_ld) at Q 8 |

L_G and Ls are the values in cells/match.params, which `make params`
(sizing/match.py) sized at tt on the drawn devices: the extracted blocks
with each device's fingers merged back into the schematic's instances at
pre_layout=1, Magic's wiring capacitance kept (section 4).

The currents that `func` measures after power-up in the run of section
4.1 (blocks extracted) are given in the following table. Each is a branch
of the run, none a bench source read back: the core's is the DC drop
across Ls's series resistance, the follower's is M3's own drain current
(its two PCells on the buffer's schematic), and the rest (mirror, R_B's
and the clamp's leakage) is what the supply's current leaves. IREF is
the bench's 200 uA source, so its pin voltage is given, not its current.
The core's current at tt is held within 3% of 4.0 mA by the row
core_current.

<!-- results_table.py:currents -->
<!-- /results_table.py:currents -->

The sign-off corners pair each MOS extreme with both extremes of the
passives, as the next table shows.

| Corner | MOS | VDD (V) | Temperature (°C) | R, C |
|---|---|---|---|---|
| tt | typical | 1.20 | 27 | typical |
| ss_hot | slow | 1.14 | 85 | bcs |
| ss_cold | slow | 1.14 | −40 | wcs |
| ff_cold | fast | 1.26 | −40 | wcs |
| ff_hot | fast | 1.26 | 85 | bcs |

## 4. Electrical characteristics

The following table gives each row of the specification and of the
project at each corner, from the sign-off run named in section 4.1. esd,
core, bias and clamp are simulated from their extracted netlists
(capacitance only) and the buffer from its schematic. nf_penalty is on the
schematic in both variants, and the model rows come from the real-number
model run on tables made from the extracted blocks. A row swept over a
condition or over mismatch samples shows its worst value at that corner.

<!-- results_table.py:corners -->
| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|---|
| s11 | <= -9 | dB | -11.81 | -12.21 | -12.19 | -11.21 | -11.24 | extracted (esd, core, bias, clamp), buffer schematic |
| s21 | >= 10 | dB | 14.73 | 12.33 | 13.18 | 13.47 | 13.03 | extracted (esd, core, bias, clamp), buffer schematic |
| nf | <= 4 | dB | 1.621 | 2.054 | 1.381 | 1.32 | 1.932 | extracted (esd, core, bias, clamp), buffer schematic |
| nf_penalty | <= 0.5 | dB | 0.2465 |  |  |  |  | schematic, both variants |
| stability | >= 1 |  | 19.66 | 22.19 | 17.53 | 16.82 | 19.97 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp | <= 3.3 | V | 1.877 | 2.077 | 1.971 | 1.695 | 1.781 | extracted (esd, core, bias, clamp), buffer schematic |
| power | <= 15 | mW | 7.447 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| function_tt | >= 10 | dB | 14.63 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| function | >= 10 | dB | 14.63 | 12.28 | 13.09 | 13.38 | 12.98 | extracted (esd, core, bias, clamp), buffer schematic |
| s21_mismatch | >= 10 | dB | 14.4 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| nf_mismatch | <= 4 | dB | 1.652 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| model_s21 | <= 0.5 | dB | 0.0194 | 0.0123 | 0.0154 | 0.0128 | 0.011 | model (Icarus), its table from the extracted blocks |
| nf_stretch (stretch) | <= 3 | dB | 1.621 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| ip1db (stretch) | >= -28 | dBm | -23.28 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_leak (stretch) | reported | nA | 15.86 | 3.52 | 3.52 | 74.7 | 74.7 | extracted (the deck's blocks) |
| supply_impedance | <= 5 | ohm | 3.726 | 3.976 | 3.642 | 3.636 | 3.972 | extracted (esd, core, bias, clamp), buffer schematic |
| s11_fullcap | <= -9 | dB | -14.03 | -12.13 | -14.46 | -15.73 | -12.82 | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic |
| s21_fullcap | >= 10 | dB | 13.58 | 11.59 | 11.85 | 12.16 | 12.32 | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic |
| nf_fullcap | <= 4 | dB | 2.005 | 2.498 | 1.731 | 1.651 | 2.345 | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic |
| stability_fullcap | >= 1 |  | 18.85 | 20.98 | 17.49 | 16.38 | 18.51 | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic |
| core_current | >= -3 and <= 3 | % | 0.2165 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| stability_mu | >= 1 |  | 1.088 | 1.077 | 1.102 | 1.097 | 1.072 | extracted (esd, core, bias, clamp), buffer schematic |
| m1_gate_zap | <= 3.2 | V | 4.17 | 4.614 | 4.149 | 3.773 | 4.183 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_hold | >= 1000 | ns | 1500 | 1500 | 1500 | 1500 | 1395 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_fires | >= 1 | V | 1.473 | 1.637 | 1.514 | 1.313 | 1.437 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_budget | <= 3 | V | 1.877 | 2.077 | 1.971 | 1.695 | 1.781 | extracted (esd, core, bias, clamp), buffer schematic |
| m2_vgd_zap | <= 1.5 | V | 0.04167 | 0.04645 | 0.04224 | 0.03722 | 0.04032 | extracted (esd, core, bias, clamp), buffer schematic |
| m2_vds_zap | <= 1.5 | V | 0.5342 | 0.6261 | 0.6286 | 0.5089 | 0.5237 | extracted (esd, core, bias, clamp), buffer schematic |
| m3_vgs_zap | <= 1.5 | V | 0.7725 | 0.9139 | 0.8497 | 0.7263 | 0.9596 | extracted (esd, core, bias, clamp), buffer schematic |
| m3_vds_zap | <= 1.5 | V | 0.7725 | 0.9139 | 0.85 | 0.726 | 0.9596 | extracted (esd, core, bias, clamp), buffer schematic |
| m4_vgs_zap | <= 1.5 | V | 0.02307 | 0.02815 | 0.02117 | 0.01897 | 0.02536 | extracted (esd, core, bias, clamp), buffer schematic |
| m4_vds_zap | <= 1.5 | V | 1.144 | 1.298 | 1.119 | 0.9823 | 1.215 | extracted (esd, core, bias, clamp), buffer schematic |
| m1_vgs_zap | <= 1.5 | V | 0.02093 | 0.02565 | 0.01389 | 0.01495 | 0.02686 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_ramp | <= 1 | mA | 0.02197 | 0.01965 | 0.02577 | 0.02515 | 0.0216 | extracted (the deck's blocks) |
| esd_leak | <= 10 | nA | 0.3246 | 0.09443 | 0.09443 | 1.204 | 1.204 | extracted (the deck's blocks) |
| model_gain | >= 10 | dB | 14.71 | 12.32 | 13.16 | 13.46 | 13.02 | model (Icarus), its table from the extracted blocks |
| model_gain_tt | >= 10 | dB | 14.71 |  |  |  |  | model (Icarus), its table from the extracted blocks |
<!-- /results_table.py:corners -->

The chip is judged on three netlists. signoff's extracted netlist
simulates every MOS finger by finger at pre_layout=0, which leaves out the
kit's overlap and charge-length terms, and Magic does not add them back;
it reads M1 within 1.5% of the drawn devices but C_ESD a sixth low. The
drawn devices (bench drawn) are the same extracted netlist with each
device's fingers merged back into the schematic's instances at
pre_layout=1, Magic's wiring kept (layout/merge_fingers.py --drawn); the
match is centred on them, and the rows s11_drawn, s21_drawn, nf_drawn,
stability_drawn and c_esd_drawn judge them. The per-finger pre_layout=1
netlist (bench fullcap) counts the charge length of every finger's
edges and is the high-capacitance bound, under s11_fullcap, s21_fullcap,
nf_fullcap and stability_fullcap. G1's capacitance (M1, Cex and the
wiring, with S1, G2 and D2 at AC ground) and C_ESD come from
benches/cin.sp at each corner's own bias. The following table gives the
three side by side.

<!-- results_table.py:netlists -->
<!-- /results_table.py:netlists -->

### 4.1 Run

The values above come from `signoff run signoff/sagrin.toml` in `make
test`. The same run's worst values and where they fall are in the
README's table of results.

### 4.2 Curves

The plots below are drawn by `python3 docs/plots.py` from the same run's
curve files. S11 and S21 against frequency are shown at the five corners
with C_PAD = 100 fF.

![S11 against frequency](plots/s11.png)

![S21 against frequency](plots/s21.png)

The noise figure against frequency comes from .noise with the ESD
junctions in, at the five corners.

![NF against frequency](plots/nf.png)

Gain compression at tt is measured with a 2.45 GHz tone stepped in
available power (the p1db bench).

![Gain compression at tt](plots/p1db.png)

## 5. ESD protection and rail clamp

A positive zap on RFIN is taken by the PMOS drain junction to VDD and then
by the rail clamp, and a negative one by the NMOS junction to VSS. The
clamp's RC trigger (rppd and MIM, 430 kohm and 5.05 pF, 2.2 us at tt from
the cell's values) holds its NMOS on through an HBM pulse but lets a 10 us
power-up ramp pass; C_G (96 pF from VDD to the clamp's gate) lifts the gate
with a zap's edge before the inverters have a supply, and R_G (40 kohm)
holds it off when unpowered. The rows that cover the protection are clamp
(VDD under a 1 A step of 10 ns rise into the unpowered supply),
clamp_budget, clamp_fires, clamp_hold, clamp_ramp, esd_leak, clamp_leak,
the lv stress rows of the step (m1_vgs_zap to m4_vds_zap) and of the RFIN
zap (m1_gate_zap, zapin_m1 to zapin_mb, zapin_rail), all in the table of
section 4.

The blocks sit on the pins' nets; the clamp is reached through the route
from the pads (0.15 ohm a side, the plan's hand estimate until the top is
drawn) and its drawn straps, which layout/strap_resistance.py reads from
the GDS with the kit's typical sheet and via resistances: 0.0350 ohm on the
VDD side and 0.0301 ohm on the VSS side (cells/clamp_straps.params).

Under the 2 kV HBM zap into RFIN (bench zapin: PS and NS, RFIN positive
and negative with VDD floating, PD and ND with VSS floating; high-current
branches of the ESD junctions with a 1.0 ohm hand on-resistance in the
bench), the following table gives each lv device's peak stress in each
mode.

<!-- results_table.py:zapstress -->
<!-- /results_table.py:zapstress -->

Three stress rows are not met and stand in section 10, each after at least
three recorded attempts (docs/attempts/): M1's gate (to source, bulk and
drain, 4.05 V at tt and 4.48 V at ss_hot in PS against 3.2 V), M1's Vds in
ND at ss_hot and ff_hot, and M4's Vgd in ND at every corner. In ND both
stacks stand across the rail (2.07 V at ss_hot, of which about 0.47 V is
the route's estimate and the straps) with the upper device on and the
lower off; M4's gate is drawn 0.8 V below VSS through R_B by G1, which
follows RFIN. With the rails joined by
1 mohm (`make zapin-bound`, ss_hot), the diode branch alone puts 2.50 V on
M1's gate.

The following plot shows VDD under the 1 A step at the five corners.

![VDD under the 1 A step](plots/zap.png)

## 6. Noise-figure penalty of the ESD

The penalty compares Sagrin with the same core without ESD devices,
rematched to 50 ohm by the sizing script, both on the schematic at tt
(benches/nfpen.py). The following table gives both variants from the run
of section 4.1 (the nfpen bench's output). A share is a device's part of
F − 1.

| Figure | With ESD | Without ESD |
|---|---|---|
| NF (dB) | 1.5236 | 1.2770 |
| Re{Zi1'} (ohm) | 49.317 | 49.629 |
| S11 at 2.45 GHz (dB) | −29.25 | −28.53 |
| share of M1 | 0.1191 | 0.1030 |
| share of Ld | 0.1035 | 0.0706 |
| share of L_G | 0.0797 | 0.0790 |
| share of M2 | 0.0315 | 0.0276 |
| share of M3 (follower) | 0.0253 | 0.0176 |
| share of MN and MP (ESD) | 0.0116 | |
| share of R_B | 0.0078 | 0.0079 |

The penalty is 0.2465 dB against the specification's 0.5 dB. Most of it is
not the diodes' own noise (0.012 of F − 1) but gain: the larger Re{Zi1}
gives the input stage less Gm, so Ld, M2 and the follower count for more.

## 7. Layout and area

esd, core, bias and clamp are drawn by klayout.db scripts in layout/ with
the kit's PCells. Each has zero DRC errors and an LVS match in its own
configuration (signoff/sagrin_CELL.toml), which also runs one row on the
block alone at tt, ss_hot and ff_cold. The following table gives those rows
and each block's drawn area, from those configurations' runs in the same
`make test`.

<!-- results_table.py:blocks -->
| Block | Row | Limit | Unit | tt | ss_hot | ff_cold | Area (um2) |
|---|---|---|---|---|---|---|---|
| sagrin_bias | m4_ratio | >= 9 and <= 11 | A/A | 10.01 | 9.629 | 10.36 | 2909.1 |
| sagrin_bias | m4_ratio_mismatch (30 samples) | >= 9 and <= 11 | A/A | 10.81 |  |  | 2909.1 |
| sagrin_clamp | clamp_vdd_peak | <= 3 | V | 1.883 | 2.084 | 1.7 | 249984.0 |
| sagrin_core | re_zi1 | >= 50 | ohm | 156.1 | 145.8 | 175.5 | 3143.1 |
| sagrin_esd | c_esd | <= 90 | fF | 82.45 | 84.96 | 80.26 | 451.5 |
<!-- /results_table.py:blocks -->

The bias mirror is one row of 13 units with a dummy at each end, MB at the
centre and five M4 units on either side (common centroid). The buffer and
the coils are not drawn, and the top level is not assembled.

![The four drawn blocks](plots/layout.png)

## 8. Real-number model

model/sagrin_lna.sv models the LNA at 2.45 GHz for the receiver's
simulations, in Icarus and Verilator. It reads one parameter table
(model/params/CORNER.params, made by `make model-params` from the model
bench at that corner). Its ports are listed in the following table.

| Port | Type | Function |
|---|---|---|
| clk | input logic | sample clock at FS_HZ |
| rf_in | input real | the source's available voltage (half its EMF), V |
| rf_out | output real | the voltage across the 50 ohm load, V |

Its parameters are PARAM_FILE (the table, overridden by the plusarg
`+sagrin_params=PATH`), SEED (the noise sequence) and FS_HZ (19.6 GHz by
default, 8 samples a cycle). On each rising clk edge:

    a1     = 10^(gain_db/20)                       transducer gain |S21|, 50 ohm in and out
    sigma² = k·T0·(F − 1)·R0·FS_HZ/2               added input noise, F = 10^(nf_db/10), T0 = 290 K
    A1dB   = sqrt(2·R0·P1dB),  a3 = 0.145·a1/A1dB² cubic compression, R0 = 50 ohm
    x      = rf_in + sigma·n,  n ~ N(0, 1)
    rf_out = a1·x − a3·x³, held at ±(2/3)·a1·x_sat beyond ±x_sat = ±sqrt(a1/(3·a3))

The model adds only the amplifier's own noise, (F − 1)·k·T0; the source's
kT0 belongs to the block that drives it. It is flat in frequency and has
no phase, input match or reverse isolation, so it holds near 2.45 GHz in
the 2.40 to 2.50 GHz band. Instantiate it as:

    sagrin_lna #(.PARAM_FILE("model/params/tt.params"), .SEED(64'd7)) u_lna (
      .clk(clk_19g6), .rf_in(v_antenna), .rf_out(v_mixer));

The model bench (benches/model.py) runs the sp, noise and p1db decks on
the corner's netlist, writes the table and runs the model's testbench
(model/sagrin_lna_tb.sv) in Icarus. It prints the model's gain_db, nf_db
and ip1db_dbm and s21_error_db, the model's gain against the transistors'
S21 at 2.45 GHz. The rows model_s21 (at most 0.5 dB) and model_gain (at
least 10 dB) hold it at every corner in section 4, and model_gain_tt at
typical alone. The model's gain is
read with a −40 dBm tone, which its cubic compresses by about 0.02 dB at
tt, and its 1 dB point is referred to that tone's gain like the
transistors', which reads about 0.08 dB above the table's value (the model
bench at tt in the run of section 4.1: model, on the table from the
extracted blocks).

The tables of the run of section 4.1 hold the following values, from the
model bench at each corner on the extracted blocks and the buffer's
schematic (`make model-params` copies them to model/params/; each table's
lines name their deck and netlist).

<!-- results_table.py:model -->
| Corner | gain_db (dB) | nf_db (dB) | ip1db_dbm (dBm) |
|---|---|---|---|
| tt | 14.7323 | 1.6205 | -23.2769 |
| ss_hot | 12.3309 | 2.0536 | -21.4275 |
| ss_cold | 13.1794 | 1.3806 | -22.2973 |
| ff_cold | 13.4726 | 1.3196 | -21.5324 |
| ff_hot | 13.0338 | 1.9321 | -20.9782 |
<!-- /results_table.py:model -->

`make model` runs the testbench in both simulators on the cases in
tests/cases/model, and `make model-run` on the five tables of the last
sign-off run. Each table's gain,
noise figure and 1 dB point must be met within 0.05, 0.05 and 0.1 dB, and
each garbled table or missing file must stop the run with its message.

## 9. Planted faults

Each fault in the following table is a patch that the sign-off applies to
a copy of the project. Each must turn a passing check into a failing one.

| Fault | Slip | Caught by |
|---|---|---|
| bias_unit_as_dummy | one M4 unit drawn as a dummy | LVS of the bias block |
| ld_copied_from_ls | Ld's line copied from Ls's and left at {ls_esd} (2.56 nH, not 2.2 nH), detuning the tank to about 2.25 GHz | s21_band (S21 at 2.45 GHz stays above 10 dB) |
| trigger_r_rhigh | the clamp's trigger resistor drawn and typed as rhigh, not rppd | clamp_ramp, every corner |

## 10. Not met

The following items stand in signoff/pending, which CI prints after the
run.

<!-- results_table.py:pending -->
| Item | Reason |
|---|---|
| sagrin:spec:m1_gate_zap | unmet after three attempts (3 of 3): M1's peak gate voltage under a 2 kV HBM zap on RFIN, positive to VSS (PS), is 4.17 V at tt and 4.61 V at ss_hot (zapin in the clean-clone sign-off of 2026-12-24, blocks extracted, the clamp's drawn strap path of 0.068 ohm) against 3.2 V. Bound of the series path (make zapin-bound, ss_hot, the clamp bypassed by 1 mohm): 2.59 V from the diode branch alone (junction, its 1.0 ohm hand on-resistance, the straps), which leaves 0.61 V for the clamp, its turn-on and the undrawn route, where the clamp NMOS alone takes about 1.8 V at 1.29 A. Best trial 4.48 V (a boosted clamp driver, attempt 3, not adopted). Records: docs/attempts/m1_gate_zap-1.md to -3.md and m1_gate_zap-bound.md |
| differential | not built yet: the differential version sharing one clamp |
| extraction_pre_layout | tool: signoff's extraction gives every rfmode MOS pre_layout=0, which takes the kit's pre-layout overlap and charge-length terms (lov, dlq) and gate fringe (cfrw) out of the model, and Magic's capacitance extraction does not put them back: G1's capacitance on the core at tt (S1, D2, G2 at AC ground, Cex in) is 412 fF extracted and 520 fF with the same extracted netlist at pre_layout=1, C_ESD 82 fF against 110 fF (fullcap at tt, benches/cin.sp on both netlists). Every locked row is judged on signoff's netlist, and the match is centred on the mean of the two netlists (sizing/match.py); own check in its stead: the bench fullcap (benches/fullcap.py) runs the sp and noise decks on the same extracted netlist with pre_layout=1 restored on every MOS that the extraction gave pre_layout=0, at every corner and pad, under the project rows s11_fullcap, s21_fullcap, nf_fullcap and stability_fullcap |
| netlist_label | tool: signoff's spec check and values.csv call every figure of the chip 'on the schematic' (or 'configured') although esd, core, bias and clamp are simulated from their extracted netlists (the run's cells.spice holds them, 'extracted by Magic' or 'by the project'); only the buffer is on its schematic. Own check in its stead: docs/results_table.py names the netlist from the configuration's [[cell]] layout keys, and nfpen as the schematic of both variants |
<!-- /results_table.py:pending -->
