* ==========================================================================
*  sagrin_diff_noesd.sp  Differential top from halves less ESD, for nfpen
* ==========================================================================
* Edit together with cells/sagrin_diff.sp. benches/nfpen.py stops when
* these lines are no longer the top's with each half less its ESD.
.subckt sagrin_diff_noesd RFINP RFINN RFOUTP RFOUTN IREF VDD VSS
Xp     RFINP G1P G2 RFOUTP ISNKP VDD VSS sagrin_half_noesd
Xn     RFINN G1N G2 RFOUTN ISNKN VDD VSS sagrin_half_noesd
Xbias  IREF G1P G1N G2 ISNKP ISNKN VDD VSS sagrin_bias2
Xclamp VDD VSS clamp_path
Xdecap VDD VSS sagrin_decap
.ends sagrin_diff_noesd

.subckt sagrin_half_noesd RFIN G1 G2B RFOUT ISNK VDD VSS
XCwin  RFIN VSS cparasitic c=20f
XRgb   RFIN G1 Rparasitic r={0.1 + r_gate_m1}
XRg2   G2B G2 Rparasitic r={r_gate_m2}
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls_noesd} q={qls}
Xld    VDD D2 coil l={sagrin_ld} q={qld}
XRg3   D2 G3 Rparasitic r={r_gate_m3}
Xbuf   G3 RFOUT ISNK VDD VSS sagrin_buffer
.ends sagrin_half_noesd
