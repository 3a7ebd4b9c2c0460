* ==========================================================================
*  sagrin_zi1.sp  Top cell less ESD, route load and clamp
* ==========================================================================
* Hand-written twin of sagrin for the Zi1 runs, with Ls as a parameter.
* sizing/match.py stops when its lines stop being the top's.
.subckt sagrin_zi1 RFIN RFOUT IREF VDD VSS ls=1n
XRgb   RFIN G1 Rparasitic r=0.3
Xbias  IREF G1 G2 ISNK VDD VSS sagrin_bias
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls} q={qls}             $ Ls under trial
Xld    VDD D2 coil l={sagrin_ld} q={qld}
Xbuf   D2 RFOUT ISNK VDD VSS sagrin_buffer
.ends sagrin_zi1
