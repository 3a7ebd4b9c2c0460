* ==========================================================================
*  sagrin_zi1.sp  Top cell less ESD, route load and clamp
* ==========================================================================
* Edit together with cells/sagrin.sp. sizing/match.py stops when these
* lines are no longer the top's less its ESD, route load and clamp.
.subckt sagrin_zi1 RFIN RFOUT IREF VDD VSS ls=1n
XRgb   RFIN G1 Rparasitic r={0.1 + r_gate_m1}
Xbias  IREF G1 G2B ISNK VDD VSS sagrin_bias
XRg2   G2B G2 Rparasitic r={r_gate_m2}
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls} q={qls}             $ Ls under trial
Xld    VDD D2 coil l={sagrin_ld} q={qld}
XRg3   D2 G3 Rparasitic r={r_gate_m3}
Xbuf   G3 RFOUT ISNK VDD VSS sagrin_buffer
.ends sagrin_zi1
