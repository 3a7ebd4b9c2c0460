# Sagrin: 2.4 GHz LNA with an ESD-absorbing input match

IHP SG13G2, 1.2 V. This datasheet describes the IP as judged by `signoff
run` on every configuration in signoff/. The tables of sections 4, 7, 10
and 11 are typed out of that run by docs/results_table.py, and the plots are drawn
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

RFIN and VDD are pads and VSS is the die paddle. IREF and RFOUT are
on-chip nets that connect to the receiver's bias generator and mixer, as
the following table shows.

| Pin | Kind | Function |
|---|---|---|
| RFIN | pad | LNA input, M1's gate through its bus; ESD diodes to VDD and VSS |
| VDD | pad | 1.2 V supply through the bond wire; rail clamp and decap |
| VSS | die paddle | ground. Inductance in the ground return adds to Ls and detunes the input match, so a bond wire on VSS is not covered. |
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
| Ground | VSS is the die paddle, down-bonded to the board ground. Every figure is with no inductance in the ground return. |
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
| Corner | Core (mA) | Follower (mA) | Rest of the supply (mA) | IREF pin (V) | Power (mW) |
|---|---|---|---|---|---|
| tt | 4.095 | 1.995 | 0.200 | 0.598 | 7.55 |
| ss_hot | 3.961 | 1.906 | 0.200 | 0.634 | 6.92 |
| ss_cold | 3.753 | 1.835 | 0.200 | 0.674 | 6.60 |
| ff_cold | 4.200 | 2.075 | 0.200 | 0.568 | 8.16 |
| ff_hot | 4.472 | 2.164 | 0.200 | 0.524 | 8.61 |

Bench func after power-up; run: signoff run signoff/sagrin.toml.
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
| s11 | <= -9 | dB | -18.83 | -18.74 | -17.87 | -15.78 | -16.76 | extracted (esd, core, bias, clamp), buffer schematic |
| s21 | >= 10 | dB | 15.62 | 13.57 | 14.06 | 14.39 | 14.31 | extracted (esd, core, bias, clamp), buffer schematic |
| nf | <= 4 | dB | 1.628 | 2.052 | 1.37 | 1.297 | 1.92 | extracted (esd, core, bias, clamp), buffer schematic |
| nf_penalty | <= 0.5 | dB | 0.2262 |  |  |  |  | schematic, both variants |
| stability | >= 1 |  | 26.06 | 25.84 | 26.3 | 25.49 | 22.54 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp | <= 3.3 | V | 1.602 | 1.795 | 1.579 | 1.401 | 1.615 | extracted (esd, core, bias, clamp), buffer schematic |
| power | <= 15 | mW | 7.548 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| function_tt | >= 10 | dB | 15.52 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| function | >= 10 | dB | 15.52 | 13.52 | 13.98 | 14.31 | 14.25 | extracted (esd, core, bias, clamp), buffer schematic |
| s21_mismatch | >= 10 | dB | 15.27 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| nf_mismatch | <= 4 | dB | 1.664 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| model_s21 | <= 0.5 | dB | 0.0229 | 0.0163 | 0.0193 | 0.016 | 0.0144 | model (Icarus), its table from the extracted blocks |
| nf_stretch (stretch) | <= 3 | dB | 1.628 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| ip1db (stretch) | >= -28 | dBm | -23.99 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_leak (stretch) | reported | nA | 36.59 | 7.972 | 7.972 | 174.3 | 174.3 | extracted (the deck's blocks) |
| supply_impedance | <= 5 | ohm | 3.712 | 3.866 | 3.692 | 3.633 | 3.835 | extracted (esd, core, bias, clamp), buffer schematic |
| s11_fullcap | <= -9 | dB | -14.04 | -11.96 | -15.01 | -16.6 | -12.7 | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic |
| s21_fullcap | >= 10 | dB | 14.71 | 12.99 | 13.07 | 13.4 | 13.73 | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic |
| nf_fullcap | <= 4 | dB | 1.895 | 2.361 | 1.611 | 1.524 | 2.206 | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic |
| stability_fullcap | >= 1 |  | 25.76 | 25.31 | 27.97 | 26.17 | 21.93 | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic |
| s11_drawn | <= -9 | dB | -19.44 | -19.27 | -19.28 | -17.22 | -17.47 | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic |
| s21_drawn | >= 10 | dB | 15.66 | 13.36 | 14.2 | 14.51 | 14.13 | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic |
| nf_drawn | <= 4 | dB | 1.688 | 2.128 | 1.424 | 1.348 | 1.989 | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic |
| stability_drawn | >= 1 |  | 20.36 | 21.16 | 20.25 | 19.24 | 18.79 | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic |
| c_esd_drawn | <= 107.8 | fF | 98.01 | 99.76 | 98.51 | 96.65 | 97.56 | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic |
| core_current | >= -3 and <= 3 | % | 2.379 |  |  |  |  | extracted (esd, core, bias, clamp), buffer schematic |
| stability_mu | >= 1 |  | 1.088 | 1.077 | 1.102 | 1.097 | 1.072 | extracted (esd, core, bias, clamp), buffer schematic |
| m1_gate_zap | <= 3.2 | V | 4.045 | 4.483 | 3.754 | 3.562 | 4.282 | extracted (esd, core, bias, clamp), buffer schematic |
| zapin_m1 | <= 1.5 | V | 1.392 | 1.596 | 1.245 | 1.173 | 1.517 | extracted (esd, core, bias, clamp), buffer schematic |
| zapin_m2 | <= 1.5 | V | 1.288 | 1.476 | 1.312 | 1.13 | 1.26 | extracted (esd, core, bias, clamp), buffer schematic |
| zapin_m3 | <= 1.5 | V | 0.9347 | 0.9903 | 0.9997 | 0.8748 | 0.8678 | extracted (esd, core, bias, clamp), buffer schematic |
| zapin_m4 | <= 1.5 | V | 2.171 | 2.326 | 2.09 | 2.012 | 2.244 | extracted (esd, core, bias, clamp), buffer schematic |
| zapin_mb | <= 1.5 | V | 0.8489 | 0.7924 | 0.9137 | 0.9135 | 0.7921 | extracted (esd, core, bias, clamp), buffer schematic |
| zapin_rail | <= 3 | V | 1.831 | 2.071 | 1.777 | 1.585 | 1.874 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_hold | >= 1000 | ns | 1500 | 1500 | 1500 | 1500 | 1370 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_fires | >= 1 | V | 1.147 | 1.254 | 1.207 | 1.041 | 1.088 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_budget | <= 3 | V | 1.602 | 1.795 | 1.579 | 1.401 | 1.615 | extracted (esd, core, bias, clamp), buffer schematic |
| m2_vgd_zap | <= 1.5 | V | 0.02935 | 0.03244 | 0.03186 | 0.0259 | 0.03114 | extracted (esd, core, bias, clamp), buffer schematic |
| m2_vds_zap | <= 1.5 | V | 0.5342 | 0.6424 | 0.5517 | 0.4333 | 0.5187 | extracted (esd, core, bias, clamp), buffer schematic |
| m3_vgs_zap | <= 1.5 | V | 0.8706 | 1.055 | 0.6929 | 0.6645 | 1.12 | extracted (esd, core, bias, clamp), buffer schematic |
| m3_vds_zap | <= 1.5 | V | 0.8706 | 1.055 | 0.6926 | 0.6645 | 1.12 | extracted (esd, core, bias, clamp), buffer schematic |
| m4_vgs_zap | <= 1.5 | V | 0.0217 | 0.02574 | 0.0184 | 0.01762 | 0.02484 | extracted (esd, core, bias, clamp), buffer schematic |
| m4_vds_zap | <= 1.5 | V | 1.167 | 1.333 | 1.033 | 0.98 | 1.279 | extracted (esd, core, bias, clamp), buffer schematic |
| m1_vds_zap | <= 1.5 | V | 1.256 | 1.421 | 1.101 | 1.061 | 1.309 | extracted (esd, core, bias, clamp), buffer schematic |
| m1_vgd_zap | <= 1.5 | V | 1.242 | 1.405 | 1.089 | 1.049 | 1.295 | extracted (esd, core, bias, clamp), buffer schematic |
| m1_vgs_zap | <= 1.5 | V | 0.01422 | 0.01628 | 0.01271 | 0.01197 | 0.01503 | extracted (esd, core, bias, clamp), buffer schematic |
| clamp_ramp | <= 1 | mA | 0.08623 | 0.05756 | 0.1844 | 0.1711 | 0.07156 | extracted (the deck's blocks) |
| esd_leak | <= 10 | nA | 0.3246 | 0.09443 | 0.09443 | 1.204 | 1.204 | extracted (the deck's blocks) |
| model_gain | >= 10 | dB | 15.6 | 13.56 | 14.04 | 14.37 | 14.29 | model (Icarus), its table from the extracted blocks |
| model_gain_tt | >= 10 | dB | 15.6 |  |  |  |  | model (Icarus), its table from the extracted blocks |
| s21_band | >= 10 | dB | 15.13 | 12.3 | 12.67 | 13.02 | 13.06 | extracted (esd, core, bias, clamp), buffer schematic |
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
| Figure | Unit | Limit | Extracted (sp, noise) | Drawn devices (drawn) | pre_layout=1 bound (fullcap) |
|---|---|---|---|---|---|
| S11, worst over the band and pads | dB | <= -9 | -18.83 / -15.78 (ff_cold) | -19.44 / -17.22 (ff_cold) | -14.04 / -11.96 (ss_hot) |
| S21 at 2.45 GHz | dB | >= 10 | 15.62 / 13.57 (ss_hot) | 15.66 / 13.36 (ss_hot) | 14.71 / 12.99 (ss_hot) |
| NF at 2.45 GHz | dB | <= 4 | 1.63 / 2.05 (ss_hot) | 1.69 / 2.13 (ss_hot) | 1.90 / 2.36 (ss_hot) |
| K min, 0.1 to 10 GHz |  | >= 1 | 26.06 / 22.54 (ff_hot) | 20.36 / 18.79 (ff_hot) | 25.76 / 21.93 (ff_hot) |
| G1's capacitance | fF | reported | 512.74 / 545.49 (ff_cold) | 507.66 / 543.37 (ff_cold) | 588.97 / 626.27 (ff_cold) |
| C_ESD | fF | reported | 82.28 / 84.84 (ss_hot) | 98.01 / 99.76 (ss_hot) | 110.14 / 112.08 (ss_hot) |

Each cell the tt value / the worst over the corners run (its corner), the worst by the row's limit, the greatest capacitance; run: signoff run signoff/sagrin.toml. S11, S21, NF and K min from its rows; the capacitances from benches/cin.sp in the drawn and fullcap logs (signoff's netlist's in the drawn log).
<!-- /results_table.py:netlists -->

### 4.1 Run

The values above come from `signoff run signoff/sagrin.toml` in `make
test`, run by `bash .ci/run` in a clean clone with an empty HOME on
2026-12-25. The same run's worst values and where they fall are in the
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
| Device | Stress | Limit (V) | PS | NS | PD | ND |
|---|---|---|---|---|---|---|
| M1 | gate-source | 3.2 | 3.82 / 4.25 (ss_hot) | 2.27 / 2.48 (ss_hot) | 2.27 / 2.48 (ss_hot) | 2.27 / 2.48 (ss_hot) |
| M1 | gate-bulk | 3.2 | 4.05 / 4.48 (ss_hot) | 2.27 / 2.48 (ss_hot) | 2.27 / 2.48 (ss_hot) | 2.27 / 2.48 (ss_hot) |
| M1 | gate-drain | 3.2 | 3.64 / 4.04 (ss_hot) | 2.04 / 2.35 (ff_hot) | 2.27 / 2.48 (ss_hot) | 3.65 / 4.06 (ss_hot) |
| M1 | drain-source | 1.5 | 0.30 / 0.35 (ss_cold) | 0.94 / 1.00 (ff_cold) | 0.30 / 0.35 (ss_cold) | 1.39 / 1.60 (ss_hot) |
| M2 | drain-source | 1.5 | 1.13 / 1.32 (ss_hot) | 0.37 / 0.43 (ss_cold) | 0.46 / 0.51 (ff_cold) | 0.56 / 0.64 (ss_cold) |
| M2 | gate-source | 1.5 | 1.29 / 1.48 (ss_hot) | 0.36 / 0.42 (ss_cold) | 0.44 / 0.49 (ff_cold) | 0.52 / 0.61 (ss_cold) |
| M2 | gate-drain | 1.5 | 0.29 / 0.29 (tt) | 0.02 / 0.02 (ff_hot) | 0.02 / 0.02 (ff_cold) | 0.05 / 0.06 (ss_cold) |
| M3 | drain-source | 1.5 | 0.93 / 1.00 (ss_cold) | 0.00 / 0.00 (ss_cold) | 0.05 / 0.10 (ff_hot) | 0.72 / 0.79 (ss_cold) |
| M3 | gate-source | 1.5 | 0.71 / 0.78 (ss_cold) | 0.00 / 0.01 (ff_hot) | 0.05 / 0.10 (ff_hot) | 0.71 / 0.78 (ss_cold) |
| M3 | gate-drain | 1.5 | 0.36 / 0.36 (ss_hot) | 0.00 / 0.01 (ff_hot) | 0.02 / 0.03 (ff_cold) | 0.03 / 0.03 (tt) |
| M4 | drain-source | 1.5 | 1.06 / 1.21 (ss_hot) | 0.00 / 0.00 (ff_hot) | 0.00 / 0.00 (ff_hot) | 1.32 / 1.53 (ss_hot) |
| M4 | gate-source | 1.5 | 0.52 / 0.61 (ss_hot) | 0.85 / 0.91 (ss_cold) | 0.47 / 0.53 (ss_hot) | 0.85 / 0.91 (ss_cold) |
| M4 | gate-drain | 1.5 | 0.80 / 0.87 (ss_hot) | 0.85 / 0.91 (ss_cold) | 0.47 / 0.53 (ss_hot) | 2.17 / 2.33 (ss_hot) |
| MB | drain-source (= gate-source; gate-drain nil) | 1.5 | 0.52 / 0.61 (ss_hot) | 0.85 / 0.91 (ss_cold) | 0.47 / 0.53 (ss_hot) | 0.85 / 0.91 (ss_cold) |
| Rail | VDD to VSS at the pins | 3.0 | 1.79 / 2.03 (ss_hot) | 0.00 / 0.00 (ff_hot) | 0.05 / 0.10 (ff_hot) | 1.83 / 2.07 (ss_hot) |

Peak magnitude in V under a 2 kV HBM zap into RFIN (bench zapin), each cell the tt value / the greatest over the corners run (its corner); run: signoff run signoff/sagrin.toml, on the extracted blocks (esd, core, bias, clamp) with the buffer on its schematic.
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
| NF (dB) | 1.4312 | 1.2051 |
| Re{Zi1'} (ohm) | 49.922 | 49.966 |
| S11 at 2.45 GHz (dB) | −27.80 | −27.78 |
| share of M1 (two PCells) | 0.1130 | 0.0896 |
| share of Ld | 0.0891 | 0.0610 |
| share of L_G | 0.0808 | 0.0807 |
| share of Ls | 0.0206 | 0.0198 |
| share of M2 | 0.0184 | 0.0162 |
| share of M1's gate bus and drawn gate resistance (XRgb) | 0.0156 | 0.0209 |
| share of M3 (follower, two PCells) | 0.0160 | 0.0111 |
| share of MN and MP (ESD) | 0.0119 | |
| share of R_B | 0.0083 | 0.0084 |
| share of M2's and M3's gate resistance | 0.0039 | 0.0031 |
| the rest | 0.0127 | 0.0091 |

The penalty is 0.2262 dB against the specification's 0.5 dB. Most of it is
not the diodes' own noise (0.012 of F − 1) but gain: the larger Re{Zi1}
gives the input stage less Gm, so M1, Ld and the follower count for more.

## 7. Layout and area

esd, core, bias and clamp, and the differential chip's bias2 and decap,
are drawn by klayout.db scripts in layout/ with the kit's PCells. Each has zero DRC errors and an LVS match in its own
configuration (signoff/sagrin_CELL.toml), and passes the project's own
layout rules (`make rules`: LU.b, the wide-metal spacings, and every via
wholly inside both its metals, since the kit's deck as the sign-off runs it
does not report a via partly outside its metal). Each configuration also
runs one row on the block alone at tt, ss_hot and ff_cold. The following table gives those rows
and each block's drawn area, from those configurations' runs in the same
`make test`.

<!-- results_table.py:blocks -->
| Block | Row | Limit | Unit | tt | ss_hot | ff_cold | Area (um2) |
|---|---|---|---|---|---|---|---|
| sagrin_bias | m4_ratio | >= 9 and <= 11 | A/A | 10.01 | 9.629 | 10.36 | 2909.1 |
| sagrin_bias | m4_ratio_mismatch (30 samples) | >= 9 and <= 11 | A/A | 10.81 |  |  | 2909.1 |
| sagrin_bias2 | m4p_ratio | >= 9 and <= 11 | A/A | 10.01 | 9.629 | 10.36 | 3336.9 |
| sagrin_bias2 | m4n_ratio | >= 9 and <= 11 | A/A | 10.01 | 9.629 | 10.36 | 3336.9 |
| sagrin_bias2 | m4p_ratio_mismatch (30 samples) | >= 9 and <= 11 | A/A | 10.6 |  |  | 3336.9 |
| sagrin_bias2 | m4n_ratio_mismatch (30 samples) | >= 9 and <= 11 | A/A | 9.343 |  |  | 3336.9 |
| sagrin_bias2 | sink_imbalance (30 samples) | <= 5 | % | 3.253 |  |  | 3336.9 |
| sagrin_clamp | clamp_vdd_peak | <= 3 | V | 1.302 | 1.434 | 1.172 | 336038.4 |
| sagrin_core | re_zi1 | >= 50 | ohm | 116.4 | 105.3 | 136.8 | 3102.7 |
| sagrin_decap | decap_c | >= 140 | pF | 177.5 | 168.5 | 187.1 | 82715.4 |
| sagrin_decap | decap_r | >= 1.2 and <= 2 | ohm | 1.496 | 1.36 | 1.635 | 82715.4 |
| sagrin_esd | c_esd | <= 90 | fF | 82.45 | 84.96 | 80.26 | 451.5 |
<!-- /results_table.py:blocks -->

The bias mirror is one row of 13 units with a dummy at each end, MB at the
centre and five M4 units on either side (common centroid). The
differential bias block is one row of 23 units, MB at the centre and the
two sinks' units alternating and mirrored about it, so that both sinks'
centroids sit on MB. The single-ended chip's drawn blocks hold about
174,100 um2 of MIM (the clamp 171,040 um2 of it), and with the buffer's
undrawn C_OUT about 179,400 um2, 3% over the kit's recommended 174,800 um2
for a chip (MIM.gR); the differential chip about 186,000 um2. The rule is
checked one block at a time and no top cell is drawn, so no DRC run sees
it (design notes). The buffer and
the coils are not drawn, and the top level is not assembled.

![The drawn blocks](plots/layout.png)

## 8. Real-number model

model/sagrin_lna.sv models the LNA at 2.45 GHz for the receiver's
simulations, in Icarus and Verilator. It reads one parameter table
(model/params/CORNER.params, or model/params/diff/CORNER.params for the
differential chip, made by `make model-params` from the model bench at
that corner). Each table names the reference impedance R0 of its figures
(r0_ohm: 50 ohm for the single-ended chip, 100 ohm for the differential
one), and the same model serves both chips. Its ports are listed in the following table.

| Port | Type | Function |
|---|---|---|
| clk | input logic | sample clock at FS_HZ |
| rf_in | input real | the source's available voltage (half its EMF), V; for the differential chip half the differential EMF |
| rf_out | output real | the voltage across the load, V (50 ohm single-ended, 100 ohm differential) |

Its parameters are PARAM_FILE (the table, overridden by the plusarg
`+sagrin_params=PATH`), SEED (the noise sequence) and FS_HZ (19.6 GHz by
default, 8 samples a cycle). On each rising clk edge:

    a1     = 10^(gain_db/20)                       transducer gain |S21| (|Sdd21|), R0 in and out
    sigma² = k·T0·(F − 1)·R0·FS_HZ/2               added input noise, F = 10^(nf_db/10), T0 = 290 K
    A1dB   = sqrt(2·R0·P1dB),  a3 = 0.145·a1/A1dB² cubic compression, R0 = r0_ohm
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
| tt | 15.6184 | 1.6283 | -23.9857 |
| ss_hot | 13.5720 | 2.0522 | -22.5831 |
| ss_cold | 14.0576 | 1.3704 | -23.2565 |
| ff_cold | 14.3894 | 1.2974 | -22.4513 |
| ff_hot | 14.3057 | 1.9197 | -22.0754 |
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
| bias2_p_drains_open | the P sink's drain strips of the differential bias block stopped at the active area, short of ISNKP | LVS of sagrin_bias2 |
| ld_copied_from_ls | Ld's line copied from Ls's and left at {ls_esd} (2.56 nH, not 2.2 nH), detuning the tank to about 2.25 GHz | s21_band (S21 at 2.45 GHz stays above 10 dB) |
| trigger_r_rhigh | the clamp's trigger resistor drawn and typed as rhigh, not rppd | clamp_ramp, every corner |

## 10. Not met

The following items stand in signoff/pending, which CI prints after the
run.

<!-- results_table.py:pending -->
| Item | Reason |
|---|---|
| sagrin:spec:m1_gate_zap | unmet after three attempts (3 of 3): M1's peak gate voltage (to source, to bulk and to drain) under a 2 kV HBM zap on RFIN, positive to VSS (PS), is 4.05 V at tt and 4.48 V at ss_hot, to bulk (`signoff sim signoff/sagrin.toml zap zapin --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, 2026-12-25, extracted blocks, the 25 mm clamp with C_G 96 pF behind the route's 0.15 ohm a side and its drawn straps) against 3.2 V; gate to drain 4.06 V in ND at ss_hot. Bound of the series path (make zapin-bound, ss_hot, the pins' rails joined by 1 mohm, which leaves out the clamp, its straps and the route): 2.50 V from the diode branch alone (junction and its 1.0 ohm hand on-resistance), which leaves 0.70 V for the clamp, its turn-on, its straps and the undrawn route, where the clamp NMOS alone takes about 1.4 V at 1.29 A with its gate at the rail. Best trial 4.48 V before the 25 mm clamp (a boosted clamp driver, attempt 3, not adopted). Records: docs/attempts/m1_gate_zap-1.md to -3.md and m1_gate_zap-bound.md; the 25 mm clamp and C_G: docs/attempts/zapin-1.md and -4.md |
| sagrin:spec:zapin_m1 | unmet after four recorded attempts: M1's peak /Vds/ under a 2 kV HBM zap on RFIN is 1.60 V at ss_hot and 1.52 V at ff_hot in ND (VDD grounded, RFIN negative), met at tt (1.39 V) and the cold corners, against 1.5 V (`signoff sim signoff/sagrin.toml zap zapin --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, 2026-12-25, extracted blocks, buffer on its schematic). In ND M1 is off with its gate at RFIN and M2 on, so M1 takes the rail (2.07 V at ss_hot, of which about 0.47 V is the route's hand estimate and the clamp's drawn straps) less one threshold; more gate coupling on the clamp gains less each time (C_G 144 pF: 1.56 V), even a clamp gate tied to the rail leaves 1.47 V, and holding the cascode's gate between the rails moves the stress to M2 (1.91 V). Best figure of the design 1.60 V (ss_hot). Records: docs/attempts/zapin-1.md to -4.md |
| sagrin:spec:zapin_m4 | unmet after four recorded attempts: M4's peak /Vgd/ under a 2 kV HBM zap on RFIN, negative with VDD grounded (ND), is 2.33 V at ss_hot, 2.17 V at tt and at least 2.01 V at every corner, against 1.5 V (`signoff sim signoff/sagrin.toml zap zapin --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --samples 0`, 2026-12-25, extracted blocks, buffer on its schematic). G1 follows RFIN below VSS and draws IREF 0.8 V below VSS through R_B, while ISNK stays charged about 1.3 to 1.56 V above VSS with M3 on and M4 off. M4's gate behind 200 kohm and 10 pF gave 1.65 V at ss_hot (1.44 V at tt) in a scratch run, not drawn; its Vds alone stays about 1.5 V at ss_hot. Best figure of the design 2.33 V (ss_hot); best trial 1.53 V (that RC with the clamp's gate tied to the rail, a bound). Records: docs/attempts/zapin-1.md to -4.md |
| sagrin_diff:spec:m1_gate_pin | unmet, no attempts of its own yet: under the pin-to-pin zap (2 kV HBM from RFINP to RFINN and back, rails floating) M1P's gate reaches 4.05 V to bulk at tt and 4.49 V at ss_hot (3.57 to 4.29 V at the other corners) against 3.2 V; M1N's gate to drain in the same zap 3.56 V at tt, 3.97 V at ss_hot, under M1P's at every corner (`signoff run signoff/sagrin_diff.toml` in a clean clone, 2026-12-25, every drawn block extracted, the buffer on its schematic). The zap crosses esd_p's PMOS junction (2.27 V at tt with its 1.0 ohm hand on-resistance), the rail (1.80 V: route, straps and the clamp units) and esd_n's NMOS junction, and M1P's gate to bulk is the first junction plus the rail: the series path of m1_gate_zap (its three attempts and bound run, docs/attempts/m1_gate_zap-1.md to -3.md and m1_gate_zap-bound.md), on which no sizing meets 3.2 V. Analysis: docs/attempts/m1_gate_pin-analysis.md |
| extraction_pre_layout | tool: signoff's extraction simulates every MOS finger by finger at pre_layout=0, which takes the kit's overlap and charge-length terms (lov, dlq) out of the model, and Magic's capacitance extraction does not put them back. Against the drawn devices (the same extracted netlist with each device's fingers merged back into the schematic's instances at pre_layout=1, Magic's wiring kept), benches/cin.sp at each corner's own bias reads G1's capacitance (M1, Cex, wiring) 512.7 fF on signoff's netlist and 507.7 fF drawn at tt (+1.0%; 485.3 against 478.5 fF at ss_hot), so signoff's netlist is right for M1 within 1.5%, but C_ESD 82.3 fF against 98.0 fF (-16%; 84.8 against 99.8 fF at ss_hot): signoff's netlist still leaves out a sixth of the ESD's capacitance, which the match absorbs (`signoff sim signoff/sagrin.toml drawn --corner tt --samples 0`, and at ss_hot, 2026-12-24, extracted blocks). The per-finger pre_layout=1 bound reads 589.0 fF and 110.1 fF at tt (bench fullcap). Every locked row is judged on signoff's netlist and the match is centred on the drawn devices (sizing/match.py); own check in its stead: the bench drawn (benches/fullcap.py drawn) runs the sp, noise, nfmin and cin decks on the drawn devices at every corner and pad under the project rows s11_drawn, s21_drawn, nf_drawn, stability_drawn and c_esd_drawn (at most the 98.0 fF the match is centred on plus 10%), and the bench fullcap the same decks on the high-capacitance bound under s11_fullcap, s21_fullcap, nf_fullcap and stability_fullcap |
| netlist_label | tool: signoff's spec check and values.csv call every figure of either chip 'on the schematic' (or 'configured') although the drawn blocks (esd, core, bias or bias2, clamp) are simulated from their extracted netlists (the run's cells.spice holds them, 'extracted by Magic' or 'by the project'); only the blocks without a layout key (the buffer, and the differential chip's decap) are on their schematics. Own check in its stead: docs/results_table.py names the netlist from the configuration's [[cell]] layout keys, and nfpen as the schematic of both variants |
<!-- /results_table.py:pending -->

## 11. Differential version

sagrin_diff is the same amplifier built twice around one rail clamp and
one bias block, for a receiver with a differential mixer. Each half is
the single-ended chip's signal path (ESD, core, Ls, Ld, follower) with
the same match, coils and wiring estimates. The halves are
pseudo-differential: each half's Ls returns to VSS, and the two cascode
gates share G2. Every row of the specification holds in the differential
mode, with each figure referred to the 100 ohm differential source and
load, and the same limits apply (signoff/sagrin_diff.toml includes the
same locked file).

```
 board, each side as in section 3               chip: sagrin_diff (RFINP RFINN RFOUTP RFOUTN IREF VDD VSS)
 P: 50 ohm ─ C_DCB ─ L_G ─┬─ RFINP ─ esd ─ G1P ─ core ─ D2P ─ Ld ─ VDD     follower ─ RFOUTP ─ 50 ohm ∥ 150 fF
                         C_PAD              Ls to VSS
 N: 50 ohm ─ C_DCB ─ L_G ─┬─ RFINN ─ esd ─ G1N ─ core ─ D2N ─ Ld ─ VDD     follower ─ RFOUTN ─ 50 ohm ∥ 150 fF
                         C_PAD              Ls to VSS
 sagrin_bias2: MB, R_B to G1P and G1N, R_CAS and C_CAS to the shared G2, two M4 sinks ─ IREF (200 uA)
 sagrin_clamp and sagrin_decap on VDD/VSS; two VDD pads, each 1 nH, 0.2 ohm to the supply
```

The blocks that the differential chip adds are listed in the following
table; the others are those of section 1, twice.

| Block | What it is | View |
|---|---|---|
| sagrin_bias2 | MB (one unit) to both M1s through two R_B (rhigh, 36 kohm), R_CAS and C_CAS for the shared G2, ten M4 units for each follower; one row of 23 units, MB at the centre, the two sinks' units alternating so that both centroids sit on MB, a dummy at each end | drawn |
| sagrin_decap | eight branches, each four thick-oxide NMOS PCells (120 fingers of 10 um x 1 um, 38,400 um2 of gate in all) from VDD behind 13.3 ohm of rppd to VSS; 177.5 pF and 1.50 ohm at tt, extracted (`signoff run signoff/sagrin_decap.toml`), no MIM | drawn |

### 11.1 Pins and conditions

The pins are listed in the following table. RFINP, RFINN and both VDD
pads are pads, and VSS is the die paddle.

| Pin | Kind | Function |
|---|---|---|
| RFINP, RFINN | pad | the two inputs, each as RFIN in section 2 |
| VDD | two pads | 1.2 V supply, each pad on its own 1 nH, 0.2 ohm bond wire; clamp and decap |
| VSS | die paddle | ground. Inductance in the ground return adds to Ls and detunes the input match, so a bond wire on VSS is not covered. |
| IREF | on-chip net | 200 uA bias reference for both halves; no ESD protection |
| RFOUTP, RFOUTN | on-chip nets | the two follower outputs into the mixer (50 ohm and 150 fF each); no ESD protection |

Both halves' common-mode current returns through VDD, so each half sees
twice the die's |Z(VDD)|. The second VDD pad and the decap hold that
under 5 ohm (row supply_impedance_cm). The conditions are those of
section 3 on each side. The source is an ideal balun in the bench (bench
equipment, not part of the IP) that splits a differential EMF onto the
two 50 ohm sides. NF counts 4kT0·100 ohm of source noise, func's gain is
|vP − vN| over half the differential EMF, and the tone and the 1 dB point
are in total available power. The chip draws twice the single-ended
currents: 14.86 mW at tt (extracted blocks, `signoff run
signoff/sagrin_diff.toml`), against the specification's 15 mW, so the
power row holds with 1% to spare.

### 11.2 Electrical characteristics

The following table gives each row at each corner from the differential
chip's sign-off run. esd, core, bias2, decap and clamp are simulated from
their extracted netlists, the buffer from its schematic.

<!-- results_table.py:diff_corners -->
| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|---|
| s11 | <= -9 | dB | -17.07 | -17.21 | -16.82 | -14.88 | -15.41 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| s21 | >= 10 | dB | 16.06 | 14.01 | 14.45 | 14.79 | 14.76 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| nf | <= 4 | dB | 1.601 | 2.007 | 1.349 | 1.277 | 1.88 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| nf_penalty | <= 0.5 | dB | 0.2205 |  |  |  |  | schematic, both variants |
| stability | >= 1 |  | 48.94 | 44.17 | 64.85 | 51.75 | 34.1 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| clamp | <= 3.3 | V | 1.601 | 1.794 | 1.58 | 1.401 | 1.613 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| power | <= 15 | mW | 14.86 |  |  |  |  | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| function_tt | >= 10 | dB | 15.98 |  |  |  |  | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| function | >= 10 | dB | 15.98 | 13.96 | 14.37 | 14.72 | 14.71 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| s21_mismatch | >= 10 | dB | 15.78 |  |  |  |  | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| nf_mismatch | <= 4 | dB | 1.629 |  |  |  |  | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| model_s21 | <= 0.5 | dB | 0.0122 | 0.0084 | 0.0099 | 0.0083 | 0.0075 | model (Icarus), its table from the extracted blocks |
| nf_stretch (stretch) | <= 3 | dB | 1.601 |  |  |  |  | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| ip1db (stretch) | >= -28 | dBm | -21.37 |  |  |  |  | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| clamp_leak (stretch) | reported | nA | 36.59 | 7.972 | 7.972 | 174.3 | 174.3 | extracted (the deck's blocks) |
| supply_impedance_cm | <= 5 | ohm | 4.192 | 4.461 | 4.194 | 3.988 | 4.252 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| stability_mu | >= 1 |  | 1.087 | 1.077 | 1.101 | 1.096 | 1.071 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| stability_cm | >= 1 |  | 37.26 | 32.1 | 40.24 | 35.72 | 26.75 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| stability_cm_mu | >= 1 |  | 1.087 | 1.077 | 1.102 | 1.097 | 1.071 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| scc21_bond | <= 0.3 | dB | 0.076 | 0.0079 | 0.0226 | 0.0203 | 0.0095 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| s21_band | >= 10 | dB | 15.59 | 12.71 | 13.05 | 13.41 | 13.48 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| gain_imbalance | <= 0.5 | dB | 0.0914 |  |  |  |  | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| core_current | >= -3 and <= 3 | % | 2.379 |  |  |  |  | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m1_gate_pin | <= 3.2 | V | 4.053 | 4.494 | 3.76 | 3.567 | 4.292 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| clamp_budget | <= 3 | V | 1.601 | 1.794 | 1.58 | 1.401 | 1.613 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m1_vds_zap | <= 1.5 | V | 1.255 | 1.42 | 1.098 | 1.058 | 1.303 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m1_vgd_zap | <= 1.5 | V | 1.239 | 1.403 | 1.084 | 1.045 | 1.289 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m1_vgs_zap | <= 1.5 | V | 0.01504 | 0.01705 | 0.01351 | 0.01275 | 0.01577 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m2_vds_zap | <= 1.5 | V | 0.5185 | 0.6233 | 0.564 | 0.4413 | 0.5028 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m2_vgd_zap | <= 1.5 | V | 0.05048 | 0.05477 | 0.05319 | 0.04422 | 0.05243 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m3_vds_zap | <= 1.5 | V | 0.851 | 1.029 | 0.6863 | 0.6508 | 1.094 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m3_vgs_zap | <= 1.5 | V | 0.851 | 1.029 | 0.6858 | 0.6508 | 1.094 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m4_vds_zap | <= 1.5 | V | 1.167 | 1.334 | 1.034 | 0.9805 | 1.279 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| m4_vgs_zap | <= 1.5 | V | 0.03526 | 0.03952 | 0.03094 | 0.02961 | 0.03814 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| s11_fullcap | <= -9 | dB | -15.49 | -13.2 | -15.87 | -17.83 | -14.24 | extracted (esd, core, bias2, decap, clamp) at pre_layout=1, buffer schematic |
| s21_fullcap | >= 10 | dB | 15.37 | 13.61 | 13.61 | 13.96 | 14.39 | extracted (esd, core, bias2, decap, clamp) at pre_layout=1, buffer schematic |
| nf_fullcap | <= 4 | dB | 1.854 | 2.3 | 1.577 | 1.491 | 2.151 | extracted (esd, core, bias2, decap, clamp) at pre_layout=1, buffer schematic |
| stability_fullcap | >= 1 |  | 49.14 | 40.93 | 62.82 | 50.46 | 31.8 | extracted (esd, core, bias2, decap, clamp) at pre_layout=1, buffer schematic |
| s11_drawn | <= -9 | dB | -18.29 | -18.16 | -18.25 | -16.33 | -16.45 | extracted (esd, core, bias2, decap, clamp) as the drawn devices, buffer schematic |
| s21_drawn | >= 10 | dB | 16.04 | 13.79 | 14.52 | 14.86 | 14.58 | extracted (esd, core, bias2, decap, clamp) as the drawn devices, buffer schematic |
| nf_drawn | <= 4 | dB | 1.662 | 2.082 | 1.404 | 1.329 | 1.949 | extracted (esd, core, bias2, decap, clamp) as the drawn devices, buffer schematic |
| stability_drawn | >= 1 |  | 53.42 | 50.67 | 71.85 | 57.15 | 38.82 | extracted (esd, core, bias2, decap, clamp) as the drawn devices, buffer schematic |
| model_gain | >= 10 | dB | 16.05 | 14 | 14.44 | 14.78 | 14.75 | model (Icarus), its table from the extracted blocks |
| zapin_pin_m1 | <= 1.5 | V | 1.301 | 1.492 | 1.159 | 1.097 | 1.423 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| zapin_pin_m2 | <= 1.5 | V | 1.281 | 1.468 | 1.301 | 1.122 | 1.254 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| zapin_pin_m3 | <= 1.5 | V | 0.8869 | 0.9465 | 0.9596 | 0.8133 | 0.8121 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| zapin_pin_m4 | <= 1.5 | V | 1.293 | 1.49 | 1.16 | 1.082 | 1.39 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| zapin_pin_mb | <= 1.5 | V | 0.4157 | 0.4711 | 0.4749 | 0.3757 | 0.3686 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
| zapin_pin_rail | <= 3 | V | 1.801 | 2.036 | 1.754 | 1.565 | 1.838 | extracted (esd, core, bias2, decap, clamp), buffer schematic |
<!-- /results_table.py:diff_corners -->

The RF rows on the three forms of the netlist (section 4) are compared in
the following table.

<!-- results_table.py:diff_netlists -->
| Figure | Unit | Limit | Extracted (sp, noise) | Drawn devices (drawn) | pre_layout=1 bound (fullcap) |
|---|---|---|---|---|---|
| S11, worst over the band and pads | dB | <= -9 | -17.07 / -14.88 (ff_cold) | -18.29 / -16.33 (ff_cold) | -15.49 / -13.20 (ss_hot) |
| S21 at 2.45 GHz | dB | >= 10 | 16.06 / 14.01 (ss_hot) | 16.04 / 13.79 (ss_hot) | 15.37 / 13.61 (ss_cold) |
| NF at 2.45 GHz | dB | <= 4 | 1.60 / 2.01 (ss_hot) | 1.66 / 2.08 (ss_hot) | 1.85 / 2.30 (ss_hot) |
| K min, 0.1 to 10 GHz |  | >= 1 | 48.94 / 34.10 (ff_hot) | 53.42 / 38.82 (ff_hot) | 49.14 / 31.80 (ff_hot) |

Each cell the tt value / the worst over the corners run (its corner), the worst by the row's limit; run: signoff run signoff/sagrin_diff.toml. From the rows of the three netlists.
<!-- /results_table.py:diff_netlists -->

The model's parameter tables of the differential chip's run, each in
100 ohm (r0_ohm), are given in the following table.

<!-- results_table.py:diff_model -->
| Corner | gain_db (dB) | nf_db (dB) | ip1db_dbm (dBm) |
|---|---|---|---|
| tt | 16.0625 | 1.6013 | -21.3717 |
| ss_hot | 14.0072 | 2.0070 | -19.9235 |
| ss_cold | 14.4470 | 1.3487 | -20.5006 |
| ff_cold | 14.7928 | 1.2772 | -19.7629 |
| ff_hot | 14.7586 | 1.8802 | -19.4694 |
<!-- /results_table.py:diff_model -->

Sdd11, Sdd21 and the differential NF at each corner are plotted below.

![Sdd11](plots/diff_s11.png)
![Sdd21](plots/diff_s21.png)
![Differential NF](plots/diff_nf.png)

### 11.3 Against the single-ended chip

`make diff-checks` runs both chips at tt and keeps the comparison in
docs/records/diff-checks-tt.txt. As built, the differential chip reads
about 0.44 dB more gain than the single-ended one: its shared G2 is a
virtual ground for the differential mode, while the single-ended chip's
G2 sits behind C_CAS (48 ohm at 2.45 GHz). On copies with G2 held to VDD
in both tops the two chips agree within 0.1 dB in S21, gain and NF
(0.04 dB at most), and the differential ip1db sits 3.20 dB above the
single-ended one, 0.2 dB over the 3 dB of twice the power, mostly the
single-ended chip's supply ripple (3.09 dB with VDD held as well:
`signoff sim` of func and p1db at tt on copies with g2_vdd_held.patch,
esd, core and clamp extracted, bias2 and decap still on their
schematics). The penalty, on the schematic, agrees as built (0.221
against 0.226 dB). A copy with the N half's drain tank shorted reads
6.17 dB less Sdd21 and gain, and misses the s21 row.

### 11.4 Pin-to-pin zap

A 2 kV HBM zap from RFINP to RFINN, rails floating, crosses esd_p's diode
to VDD, the clamp and esd_n's diode from VSS. M1P's gate then sits at
RFINP with its bulk at VSS, and M1N's gate follows RFINN while M2N holds
its drain above VSS. The row m1_gate_pin reads M1P's gate to source and
bulk and M1N's gate to drain and bulk against 3.2 V. It is not met (4.49 V
at ss_hot, extracted blocks, `signoff run signoff/sagrin_diff.toml`;
signoff/pending), for the reason of m1_gate_zap: the series
path through VDD (docs/attempts/m1_gate_pin-analysis.md). Every lv
device's stress under this zap stays under 1.5 V (rows zapin_pin_m1 to
zapin_pin_mb), M1, M2 and M4 within 0.04 V of it at ss_hot.
