* sagrin_zi1: the top cell sagrin less its ESD (Xesd), its RFIN route load
* (XCwin) and its rail clamp (Xclamp), with Ls as a parameter. Hand-written.
* The sizing script's Zi1 run drives it at RFIN (= G1); the pad, the route
* and the ESD go into C_P instead. sizing/match.py stops if these lines stop
* being the top's.
.subckt sagrin_zi1 RFIN RFOUT IREF VDD VSS ls=1n
XRgb   RFIN G1 Rparasitic r=0.3
Xbias  IREF G1 G2 ISNK VDD VSS sagrin_bias
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls} q={qls}             $ the Ls under trial
Xld    VDD D2 coil l={sagrin_ld} q={qld}
Xbuf   D2 RFOUT ISNK VDD VSS sagrin_buffer
.ends sagrin_zi1
