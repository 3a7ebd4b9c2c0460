* ==========================================================================
*  sagrin_noesd.sp  Top cell less its ESD, for nfpen
* ==========================================================================
* Edit together with cells/sagrin.sp. benches/nfpen.py stops when these
* lines are no longer the top's less its ESD.
.subckt sagrin_noesd RFIN RFOUT IREF VDD VSS
XCwin  RFIN VSS cparasitic c=20f
XRgb   RFIN G1 Rparasitic r={0.1 + r_gate_m1}
Xbias  IREF G1 G2B ISNK VDD VSS sagrin_bias
XRg2   G2B G2 Rparasitic r={r_gate_m2}
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls_noesd} q={qls}
Xld    VDD D2 coil l={sagrin_ld} q={qld}
XRg3   D2 G3 Rparasitic r={r_gate_m3}
Xbuf   G3 RFOUT ISNK VDD VSS sagrin_buffer
Xclamp VDD VSS clamp_path
.ends sagrin_noesd
