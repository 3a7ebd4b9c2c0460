# Sagrin

Sagrin is a 2.4 GHz low-noise amplifier for a low-power radio receiver on
IHP SG13G2 at 1.2 V, with real ESD protection on its input. Its input
stage's Re{Zi1} = gm·Ls/Cgs is designed above 50 ohm, so the pad and ESD
capacitance shunting the gate brings the input to 50 ohm and the off-chip
gate coil cancels the reactance left ("New Matching Methodology of
Low-Noise Amplifier with ESD Protection", B.-S. Huang and M.-D. Ker,
Section III). No part in the input path exists only to deal with the ESD
capacitance. The datasheet is doc/datasheet.md.

```
 board                          chip: sagrin (RFIN RFOUT IREF VDD VSS)
 50 ohm ─ C_DCB ─ L_G ─┬─ RFIN ═ G1 ─┬──────────┬─ M1 ─ M2 ─ D2 ─┬─ Ld (Q 8) ─ VDD
        10 pF   (Q 30) C_PAD      sagrin_esd   R_B   |      |    └─ Cd ─────┘
                       │        (to VDD, VSS)  │    S1     G2=VDD      │
                      VSS                      │    Ls (Q 10)          └─ M3 follower ─ C_OUT ─ RFOUT ─ 50 ohm ∥ 150 fF
                                 sagrin_bias ──┘ (MB, R_B, R_CAS, C_CAS, M4 sink) ─ IREF (200 uA)
 VDD pin ─ 1 nH, 0.2 ohm ─ supply          sagrin_clamp: RC trigger, hv inverters, 25 mm hv NMOS, C_G, damped 155 pF decap
```

## Results

The table below is typed out by `python3 docs/results_table.py --update
README.md doc/datasheet.md` from the sign-off run's values
(build/signoff/sagrin/spec/values.csv). Worst is the value furthest on the
failing side and Where its corner; From says whether the figure comes from
the extracted blocks, the schematic or the model. The datasheet gives
every corner.

<!-- results_table.py:summary -->
| Row | Figure | Limit | Unit | tt | Worst | Where | From | Run |
|---|---|---|---|---|---|---|---|---|
| s11 | sp.s11_max_db | <= -9 | dB | -18.83 | -15.78 | ff_cold cpad=8e-14 | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| s21 | sp.s21_db | >= 10 | dB | 15.62 | 13.57 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| nf | noise.nf_db | <= 4 | dB | 1.628 | 2.052 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| nf_penalty | nfpen.penalty_db | <= 0.5 | dB | 0.2262 | 0.2262 | tt | schematic, both variants | signoff run signoff/sagrin.toml |
| stability | sp.kmin | >= 1 |  | 26.06 | 22.54 | ff_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| clamp | zap.vdd_peak_v | <= 3.3 | V | 1.602 | 1.795 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| power | func.power_mw | <= 15 | mW | 7.548 | 7.548 | tt | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| function_tt | func.gain_db | >= 10 | dB | 15.52 | 15.52 | tt | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| function | func.gain_db | >= 10 | dB | 15.52 | 13.52 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| s21_mismatch | sp.s21_db | >= 10 | dB | 15.27 | 15.27 | tt sample 13 | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| nf_mismatch | noise.nf_db | <= 4 | dB | 1.664 | 1.664 | tt sample 13 | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| model_s21 | model.s21_error_db | <= 0.5 | dB | 0.0229 | 0.0229 | tt | model (Icarus), its table from the extracted blocks | signoff run signoff/sagrin.toml |
| nf_stretch (stretch) | noise.nf_db | <= 3 | dB | 1.628 | 1.628 | tt | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| ip1db (stretch) | p1db.ip1db_dbm | >= -28 | dBm | -23.99 | -23.99 | tt | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| clamp_leak (stretch) | leak.leak_na | reported | nA | 36.59 | 174.3 | ff_cold temp=85 vdd=1.26 | extracted (the deck's blocks) | signoff run signoff/sagrin.toml |
| supply_impedance | sp.zvdd_max_ohm | <= 5 | ohm | 3.712 | 3.866 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| s11_fullcap | fullcap.s11_max_db | <= -9 | dB | -14.04 | -11.96 | ss_hot | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic | signoff run signoff/sagrin.toml |
| s21_fullcap | fullcap.s21_db | >= 10 | dB | 14.71 | 12.99 | ss_hot | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic | signoff run signoff/sagrin.toml |
| nf_fullcap | fullcap.nf_db | <= 4 | dB | 1.895 | 2.361 | ss_hot | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic | signoff run signoff/sagrin.toml |
| stability_fullcap | fullcap.kmin | >= 1 |  | 25.76 | 21.93 | ff_hot | extracted (esd, core, bias, clamp) at pre_layout=1, buffer schematic | signoff run signoff/sagrin.toml |
| s11_drawn | drawn.s11_max_db | <= -9 | dB | -19.44 | -17.22 | ff_cold | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic | signoff run signoff/sagrin.toml |
| s21_drawn | drawn.s21_db | >= 10 | dB | 15.66 | 13.36 | ss_hot | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic | signoff run signoff/sagrin.toml |
| nf_drawn | drawn.nf_db | <= 4 | dB | 1.688 | 2.128 | ss_hot | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic | signoff run signoff/sagrin.toml |
| stability_drawn | drawn.kmin | >= 1 |  | 20.36 | 18.79 | ff_hot | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic | signoff run signoff/sagrin.toml |
| c_esd_drawn | drawn.cesd_ff | <= 107.8 | fF | 98.01 | 99.76 | ss_hot | extracted (esd, core, bias, clamp) as the drawn devices, buffer schematic | signoff run signoff/sagrin.toml |
| core_current | func.icore_error_pct | >= -3 and <= 3 | % | 2.379 | 2.379 | tt | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| stability_mu | sp.mu_min | >= 1 |  | 1.088 | 1.072 | ff_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m1_gate_zap | zapin.m1_gate_peak_v | <= 3.2 | V | 4.045 | 4.483 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| zapin_m1 | zapin.m1_vds_peak_v | <= 1.5 | V | 1.392 | 1.596 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| zapin_m2 | zapin.m2_peak_v | <= 1.5 | V | 1.288 | 1.476 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| zapin_m3 | zapin.m3_peak_v | <= 1.5 | V | 0.9347 | 0.9997 | ss_cold | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| zapin_m4 | zapin.m4_peak_v | <= 1.5 | V | 2.171 | 2.326 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| zapin_mb | zapin.mb_peak_v | <= 1.5 | V | 0.8489 | 0.9137 | ss_cold | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| zapin_rail | zapin.vdd_peak_v | <= 3 | V | 1.831 | 2.071 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| clamp_hold | zapin.trig_hold_ns | >= 1000 | ns | 1500 | 1370 | ff_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| clamp_fires | zap.clamp_gate_peak_v | >= 1 | V | 1.147 | 1.041 | ff_cold | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| clamp_budget | zap.vdd_peak_v | <= 3 | V | 1.602 | 1.795 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m2_vgd_zap | zap.m2_vgd_peak_v | <= 1.5 | V | 0.02935 | 0.03244 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m2_vds_zap | zap.m2_vds_peak_v | <= 1.5 | V | 0.5342 | 0.6424 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m3_vgs_zap | zap.m3_vgs_peak_v | <= 1.5 | V | 0.8706 | 1.12 | ff_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m3_vds_zap | zap.m3_vds_peak_v | <= 1.5 | V | 0.8706 | 1.12 | ff_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m4_vgs_zap | zap.m4_vgs_peak_v | <= 1.5 | V | 0.0217 | 0.02574 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m4_vds_zap | zap.m4_vds_peak_v | <= 1.5 | V | 1.167 | 1.333 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m1_vds_zap | zap.m1_vds_peak_v | <= 1.5 | V | 1.256 | 1.421 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m1_vgd_zap | zap.m1_vgd_peak_v | <= 1.5 | V | 1.242 | 1.405 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| m1_vgs_zap | zap.m1_vgs_peak_v | <= 1.5 | V | 0.01422 | 0.01628 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
| clamp_ramp | clamp_ramp.ramp_peak_ma | <= 1 | mA | 0.08623 | 0.1844 | ss_cold | extracted (the deck's blocks) | signoff run signoff/sagrin.toml |
| esd_leak | leak.esd_vdd_leak_na | <= 10 | nA | 0.3246 | 1.204 | ff_cold temp=85 vdd=1.26 | extracted (the deck's blocks) | signoff run signoff/sagrin.toml |
| model_gain | model.gain_db | >= 10 | dB | 15.6 | 13.56 | ss_hot | model (Icarus), its table from the extracted blocks | signoff run signoff/sagrin.toml |
| model_gain_tt | model.gain_db | >= 10 | dB | 15.6 | 15.6 | tt | model (Icarus), its table from the extracted blocks | signoff run signoff/sagrin.toml |
| s21_band | sp.s21_min_db | >= 10 | dB | 15.13 | 12.3 | ss_hot | extracted (esd, core, bias, clamp), buffer schematic | signoff run signoff/sagrin.toml |
<!-- /results_table.py:summary -->

The run ends SIGNOFF OPEN: what is not met stands in signoff/pending (the
datasheet's section 10), which CI prints.

## Differential version

sagrin_diff (cells/sagrin_diff.sp) is the same amplifier built twice
around one rail clamp and one bias block, for a differential mixer. Each
half is the single-ended chip's signal path with the same match and
coils; the two cascode gates share G2. A second VDD pad with its own bond
wire and a damped thick-oxide decap (sagrin_decap) hold the supply
impedance that both halves' common-mode current sees. Every row of the
specification is judged in the differential mode against the same locked
limits (signoff/sagrin_diff.toml), each figure referred to the 100 ohm
differential source and load. The datasheet's section 11 gives its pins,
every corner and its curves.

```
 board, each side as above                 chip: sagrin_diff (RFINP RFINN RFOUTP RFOUTN IREF VDD VSS)
 P: 50 ohm ─ C_DCB ─ L_G ─┬─ RFINP ─ esd ─ core ─ Ld ─ VDD   follower ─ RFOUTP ─ 50 ohm ∥ 150 fF
 N: 50 ohm ─ C_DCB ─ L_G ─┬─ RFINN ─ esd ─ core ─ Ld ─ VDD   follower ─ RFOUTN ─ 50 ohm ∥ 150 fF
                         C_PAD each      Ls each to VSS
 sagrin_bias2 (MB, R_B to G1P and G1N, shared G2, two M4 sinks) ─ IREF;  sagrin_clamp, sagrin_decap
 two VDD pads, each 1 nH, 0.2 ohm to the supply
```

The following table is typed out by `python3 docs/results_table.py
--config signoff/sagrin_diff.toml --diff --values
build/signoff/sagrin_diff/spec/values.csv --run "signoff run
signoff/sagrin_diff.toml" --update README.md doc/datasheet.md`.

<!-- results_table.py:diff_summary -->
| Row | Figure | Limit | Unit | tt | Worst | Where | From | Run |
|---|---|---|---|---|---|---|---|---|
| s11 | sp.s11_max_db | <= -9 | dB | -17.07 | -14.88 | ff_cold cpad=8e-14 | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| s21 | sp.s21_db | >= 10 | dB | 16.06 | 14.01 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| nf | noise.nf_db | <= 4 | dB | 1.601 | 2.007 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| nf_penalty | nfpen.penalty_db | <= 0.5 | dB | 0.2205 | 0.2205 | tt | schematic, both variants | signoff run signoff/sagrin_diff.toml |
| stability | sp.kmin | >= 1 |  | 48.94 | 34.1 | ff_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| clamp | zap.vdd_peak_v | <= 3.3 | V | 1.601 | 1.794 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| power | func.power_mw | <= 15 | mW | 14.86 | 14.86 | tt | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| function_tt | func.gain_db | >= 10 | dB | 15.98 | 15.98 | tt | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| function | func.gain_db | >= 10 | dB | 15.98 | 13.96 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| s21_mismatch | sp.s21_db | >= 10 | dB | 15.78 | 15.78 | tt sample 1 | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| nf_mismatch | noise.nf_db | <= 4 | dB | 1.629 | 1.629 | tt sample 1 | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| model_s21 | model.s21_error_db | <= 0.5 | dB | 0.0122 | 0.0122 | tt | model (Icarus), its table from the extracted blocks | signoff run signoff/sagrin_diff.toml |
| nf_stretch (stretch) | noise.nf_db | <= 3 | dB | 1.601 | 1.601 | tt | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| ip1db (stretch) | p1db.ip1db_dbm | >= -28 | dBm | -21.37 | -21.37 | tt | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| clamp_leak (stretch) | leak.leak_na | reported | nA | 36.59 | 174.3 | ff_cold temp=85 vdd=1.26 | extracted (the deck's blocks) | signoff run signoff/sagrin_diff.toml |
| supply_impedance_cm | sp.zvdd_cm_ohm | <= 5 | ohm | 4.192 | 4.461 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| stability_mu | sp.mu_min | >= 1 |  | 1.087 | 1.071 | ff_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| stability_cm | sp.kcm_min | >= 1 |  | 37.26 | 26.75 | ff_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| stability_cm_mu | sp.mucm_min | >= 1 |  | 1.087 | 1.071 | ff_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| scc21_bond | sp.scc21_bond_delta_db | <= 0.3 | dB | 0.076 | 0.076 | tt | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| s21_band | sp.s21_min_db | >= 10 | dB | 15.59 | 12.71 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| gain_imbalance | sp.gain_imbalance_db | <= 0.5 | dB | 0.0914 | 0.0914 | tt sample 3 | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| core_current | func.icore_error_pct | >= -3 and <= 3 | % | 2.379 | 2.379 | tt | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m1_gate_pin | zapin.m1_gate_pin_v | <= 3.2 | V | 4.053 | 4.494 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| clamp_budget | zap.vdd_peak_v | <= 3 | V | 1.601 | 1.794 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m1_vds_zap | zap.m1_vds_peak_v | <= 1.5 | V | 1.255 | 1.42 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m1_vgd_zap | zap.m1_vgd_peak_v | <= 1.5 | V | 1.239 | 1.403 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m1_vgs_zap | zap.m1_vgs_peak_v | <= 1.5 | V | 0.01504 | 0.01705 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m2_vds_zap | zap.m2_vds_peak_v | <= 1.5 | V | 0.5185 | 0.6233 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m2_vgd_zap | zap.m2_vgd_peak_v | <= 1.5 | V | 0.05048 | 0.05477 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m3_vds_zap | zap.m3_vds_peak_v | <= 1.5 | V | 0.851 | 1.094 | ff_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m3_vgs_zap | zap.m3_vgs_peak_v | <= 1.5 | V | 0.851 | 1.094 | ff_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m4_vds_zap | zap.m4_vds_peak_v | <= 1.5 | V | 1.167 | 1.334 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| m4_vgs_zap | zap.m4_vgs_peak_v | <= 1.5 | V | 0.03526 | 0.03952 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| s11_fullcap | fullcap.s11_max_db | <= -9 | dB | -15.49 | -13.2 | ss_hot | extracted (esd, core, bias2, decap, clamp) at pre_layout=1, buffer schematic | signoff run signoff/sagrin_diff.toml |
| s21_fullcap | fullcap.s21_db | >= 10 | dB | 15.37 | 13.61 | ss_cold | extracted (esd, core, bias2, decap, clamp) at pre_layout=1, buffer schematic | signoff run signoff/sagrin_diff.toml |
| nf_fullcap | fullcap.nf_db | <= 4 | dB | 1.854 | 2.3 | ss_hot | extracted (esd, core, bias2, decap, clamp) at pre_layout=1, buffer schematic | signoff run signoff/sagrin_diff.toml |
| stability_fullcap | fullcap.kmin | >= 1 |  | 49.14 | 31.8 | ff_hot | extracted (esd, core, bias2, decap, clamp) at pre_layout=1, buffer schematic | signoff run signoff/sagrin_diff.toml |
| s11_drawn | drawn.s11_max_db | <= -9 | dB | -18.29 | -16.33 | ff_cold | extracted (esd, core, bias2, decap, clamp) as the drawn devices, buffer schematic | signoff run signoff/sagrin_diff.toml |
| s21_drawn | drawn.s21_db | >= 10 | dB | 16.04 | 13.79 | ss_hot | extracted (esd, core, bias2, decap, clamp) as the drawn devices, buffer schematic | signoff run signoff/sagrin_diff.toml |
| nf_drawn | drawn.nf_db | <= 4 | dB | 1.662 | 2.082 | ss_hot | extracted (esd, core, bias2, decap, clamp) as the drawn devices, buffer schematic | signoff run signoff/sagrin_diff.toml |
| stability_drawn | drawn.kmin | >= 1 |  | 53.42 | 38.82 | ff_hot | extracted (esd, core, bias2, decap, clamp) as the drawn devices, buffer schematic | signoff run signoff/sagrin_diff.toml |
| model_gain | model.gain_db | >= 10 | dB | 16.05 | 14 | ss_hot | model (Icarus), its table from the extracted blocks | signoff run signoff/sagrin_diff.toml |
| zapin_pin_m1 | zapin.m1_vds_peak_v | <= 1.5 | V | 1.301 | 1.492 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| zapin_pin_m2 | zapin.m2_peak_v | <= 1.5 | V | 1.281 | 1.468 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| zapin_pin_m3 | zapin.m3_peak_v | <= 1.5 | V | 0.8869 | 0.9596 | ss_cold | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| zapin_pin_m4 | zapin.m4_peak_v | <= 1.5 | V | 1.293 | 1.49 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| zapin_pin_mb | zapin.mb_peak_v | <= 1.5 | V | 0.4157 | 0.4749 | ss_cold | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
| zapin_pin_rail | zapin.vdd_peak_v | <= 3 | V | 1.801 | 2.036 | ss_hot | extracted (esd, core, bias2, decap, clamp), buffer schematic | signoff run signoff/sagrin_diff.toml |
<!-- /results_table.py:diff_summary -->

The run ends SIGNOFF OPEN: the pin-to-pin zap's gate row (m1_gate_pin)
stands in signoff/pending, for the reason of m1_gate_zap.

## Set-up and use

Sagrin needs `signoff`, the project's sign-off tool (`signoff help`),
ngspice 45, KLayout, Magic, Netgen, Icarus Verilog, Verilator and the IHP
SG13G2 kit under $PDK_ROOT. Only a run of `signoff run` whose last line is
SIGNOFF PASS is signed off; SIGNOFF OPEN means that every miss is on
signoff/pending.

    export PDK_ROOT=/opt/pdk
    bash .ci/run          # installs what the check uses, then make test

`make test` builds the layouts, the match and the drawn gate and strap
resistances, runs the project's layout rules, pytest and the model in
Icarus and Verilator on its test cases, then `signoff run` on every
configuration in signoff/ (the chip first), and last the model again on
the parameter tables that the chip's own model bench made in that run
(`make model-run`), so the model bench is not run twice.

CI time (`bash .ci/run` in a clean clone on 8 cores with an empty HOME,
2026-12-25): 1091 s with the differential chip, and 1167 s in a second
run after the layout scripts' shared mirror unit, against 524 s for the
single-ended chip alone earlier the same day. The single-ended chip's
configuration took 173 s for its rows at the five corners with 30
mismatch samples and 131 s for its two planted faults, the differential
chip's 326 s for its rows (twice the RF devices, and the pin-to-pin zap);
of the block configurations the clamp's checks took 54 to 160 s each
(extraction, LVS, DRC, its row at three corners) and the decap's 29 to
45 s, as each run's log reports them; the rest is
the layouts, the extraction and the match's sizing, pytest and the model
in Icarus and Verilator. Earlier runs before the model tables were taken
from the sign-off's run took 1500 to 1592 s.

`make` builds the layouts and their extracted netlists, then runs every
bench at typical in one `signoff sim` (four at a time, `TT_JOBS=N` to
change it; 7 minutes in a fresh clone on 8 cores in an earlier run), with the mismatch
samples and the model, and prints the table of every row with the misses
named. It fails only when a run leaves a row unmeasured. `make
zapin-bound` runs zapin at ss_hot with the pins' rails joined by 1 mohm,
the bound of m1_gate_zap's series path (docs/attempts/m1_gate_zap-bound.md).
Other targets: `make gds`, `make extract`, `make params` (rewrites
cells/match.params), `make rules`, `make strap-params` (rewrites
cells/clamp_straps.params from the clamp's GDS), `make gate-params`
(rewrites cells/gate_resistance.params from the core's GDS), `make forms`
(M1's Cgg and C_ESD in each device form at tt, docs/records/forms-tt.txt),
`make model`, `make model-run` (the model on the last sign-off run's
tables), `make model-params` (copies those tables to model/params/, not
committed), `make plots` (doc/plots/, the datasheet's curves and layout, from
the last sign-off run; `--diff` with build/signoff/sagrin_diff draws the
differential chip's curves), `make diff-checks` (both chips at tt, as
built and on planted copies, docs/records/diff-checks-tt.txt; about 10
minutes, outside CI).

Sagrin has no logic, so no logic bench, OpenROAD flow, timing slack or
logic fault applies to it.

## Repository

- cells/: the blocks, the single-ended top (sagrin.sp), the differential
  top (sagrin_diff.sp, with its bias block sagrin_bias2.sp and decap
  sagrin_decap.sp) and the coil model (SPICE), all hand-written, and three generated parameter files, each saying so:
  match.params (sizing/match.py), gate_resistance.params (the RF devices'
  drawn gate resistance, layout/gate_resistance.py) and clamp_straps.params
  (the clamp's drawn straps, layout/strap_resistance.py).
- layout/: one klayout.db script a drawn block, kit.py, rules.py (LU.b,
  wide-metal spacing and every via wholly inside both its metals),
  merge_fingers.py (parallel fingers as m=count, or back into the
  schematic's instances), strap_resistance.py (the clamp's drawn strap
  resistance for the zap benches), gate_resistance.py (the RF devices'
  gate resistance from the core's GDS), plot.py.
- sizing/: the input-match sizing script, its decks and netlist_forms.py
  (the three forms of the extracted netlist, which the benches share).
- benches/: the ngspice decks of the sign-off (the differential chip's
  are NAME_diff.sp; benches/mixed_mode.py turns its four-port S matrix
  into the differential and common modes), the nfpen, model, fullcap
  and drawn command benches (one script, benches/fullcap.py, runs the sp,
  noise, nfmin and cin decks on a form of the extracted netlist: fullcap
  with pre_layout=1 restored finger by finger, the high-capacitance bound;
  drawn with each device's fingers merged back into the schematic's
  instances, the drawn devices; their G1 and C_ESD from cin.sp and NFmin
  from nfmin.sp), and forms.sp (M1's Cgg and C_ESD in each device form).
- model/: the real-number SystemVerilog model and its testbench; its
  parameter tables come from the sign-off's model bench (model/params/ by
  `make model-params`, not committed).
- signoff/: the single-ended chip's configuration (sagrin.toml), the
  differential chip's (sagrin_diff.toml), one for each drawn block, the locked limits (sagrin.limits.toml) and the pending list.
- crossings/: the crossings of the specification's ranges, run once
  outside CI.
- tests/: pytest tests, tests/cases/ (their inputs and the model's cases)
  and tests/faults/ (the planted faults' patches).
- doc/: datasheet.md, design_review.rst (the review findings, their tests
  and results) and plots/ (made by docs/plots.py).
- docs/: design-notes.md (each design failure: symptom, cause, fix),
  results_table.py, plots.py, diff_checks.py, attempts/ (the recorded
  attempts at a row still missed, and the pin-to-pin zap's analysis) and
  records/ (forms-tt.txt from `make forms`, diff-checks-tt.txt from `make
  diff-checks`).
