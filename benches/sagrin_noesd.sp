* ==========================================================================
*  sagrin_noesd.sp  Top cell less its ESD, for nfpen
* ==========================================================================
* Edit together with cells/sagrin.sp. benches/nfpen.py stops when these
* lines are no longer the top's less its ESD.
.subckt sagrin_noesd RFIN RFOUT IREF VDD VSS
XCwin  RFIN VSS cparasitic c=20f
XRgb   RFIN G1 Rparasitic r=0.3
Xbias  IREF G1 G2 ISNK VDD VSS sagrin_bias
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls_noesd} q={qls}
Xld    VDD D2 coil l={sagrin_ld} q={qld}
Xbuf   D2 RFOUT ISNK VDD VSS sagrin_buffer
Xclamp VDD VSS sagrin_clamp
.ends sagrin_noesd
