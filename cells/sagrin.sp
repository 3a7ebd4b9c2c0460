* sagrin: 2.4 GHz LNA whose input match absorbs the pad and ESD capacitance.
* Top level, hand-written. RFIN is M1's gate (G1): the off-chip L_G and the
* 10 pF board DC block feed it; R_B in the bias block sets its DC level.
.include coil.sp
.include sagrin_esd.sp
.include sagrin_core.sp
.include sagrin_bias.sp
.include sagrin_buffer.sp
.include sagrin_clamp.sp
.include match.params

* XRgb: M1's gate bus, which extraction (capacitance only) loses, 0.3 ohm:
* as drawn in the core, 0.2 ohm (1 sq of Metal2 feed, 0.09 ohm, and the
* Metal1/Metal2 strap over both rows fed at its centre, 0.11 ohm), and the
* RFIN route from the pad to G1, not drawn yet: about 0.1 ohm estimated
* (TopMetal2, a few squares, and its via stack down to Metal2).
* Ld: drain tank coil, 1.7 nH at Q 8 (R_tank ~ 210 ohm). Cex costs the
* input stage's Gm; 1.5 nH left S21 at 10.9 dB at ss_hot (short passives
* tune the tank 6% high), 1.7 nH gives it back about 0.8 dB there.
.param sagrin_ld = 1.7n

.subckt sagrin RFIN RFOUT IREF VDD VSS
Xesd   RFIN VDD VSS sagrin_esd
XCwin  RFIN VSS cparasitic c=20f              $ RFIN route, pad to M1's gate (estimate)
XRgb   RFIN G1 Rparasitic r=0.3                $ M1's gate bus and route (see above)
Xbias  IREF G1 G2 ISNK VDD VSS sagrin_bias
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls_esd} q={qls}         $ source degeneration, from the sizing script
Xld    VDD D2 coil l={sagrin_ld} q={qld}      $ drain load; Cd across it sits in the core
Xbuf   D2 RFOUT ISNK VDD VSS sagrin_buffer
Xclamp VDD VSS sagrin_clamp
.ends sagrin
