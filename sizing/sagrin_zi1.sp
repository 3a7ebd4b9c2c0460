* ==========================================================================
*  sagrin_zi1.sp  Top cell less ESD, route load and clamp
* ==========================================================================
* Edit together with cells/sagrin.sp. sizing/match.py stops when these
* lines are no longer the top's less its ESD, route load and clamp.
.subckt sagrin_zi1 RFIN RFOUT IREF VDD VSS ls=1n
XRgb   RFIN G1 Rparasitic r=0.3
Xbias  IREF G1 G2 ISNK VDD VSS sagrin_bias
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls} q={qls}             $ Ls under trial
Xld    VDD D2 coil l={sagrin_ld} q={qld}
Xbuf   D2 RFOUT ISNK VDD VSS sagrin_buffer
.ends sagrin_zi1
