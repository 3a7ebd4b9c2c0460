* ==========================================================================
*  sagrin.sp  2.4 GHz LNA, top level, hand-written
* ==========================================================================
.include coil.sp
.include sagrin_esd.sp
.include sagrin_core.sp
.include sagrin_bias.sp
.include sagrin_buffer.sp
.include sagrin_clamp.sp
.include match.params
.include gate_resistance.params
.include clamp_straps.params

* Ld 2.2 nH at Q 8 gives back S21 lost to Cex
.param sagrin_ld = 2.2n

* Route from the pads to the clamp, each rail: the plan's hand estimate
* until the top is drawn
.param r_route_vdd = 0.15
.param r_route_vss = 0.15

.subckt sagrin RFIN RFOUT IREF VDD VSS
Xesd   RFIN VDD VSS sagrin_esd
XCwin  RFIN VSS cparasitic c=20f              $ pad to G1 route, estimate
XRgb   RFIN G1 Rparasitic r={0.1 + r_gate_m1}  $ route 0.1 ohm, estimate; M1's gate
Xbias  IREF G1 G2B ISNK VDD VSS sagrin_bias
XRg2   G2B G2 Rparasitic r={r_gate_m2}         $ M2's gate
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls_esd} q={qls}         $ from sizing/match.py
Xld    VDD D2 coil l={sagrin_ld} q={qld}      $ drain tank, Cd in the core
XRg3   D2 G3 Rparasitic r={r_gate_m3}          $ M3's gate
Xbuf   G3 RFOUT ISNK VDD VSS sagrin_buffer
Xclamp VDD VSS clamp_path                   $ clamp behind route, straps
.ends sagrin

* --------------------------------------------------------------------------
*  The clamp behind its route and straps
* --------------------------------------------------------------------------
* The other blocks sit on the pins' nets; the clamp's units are reached
* through the route and the drawn straps (cells/clamp_straps.params, from
* the clamp's GDS), since extraction is capacitance only.
.subckt clamp_path VDD VSS
XRrv   VDD  VR   Rparasitic r={r_route_vdd}
XRsv   VR   VC   Rparasitic r={r_strap_vdd}
Xunit  VC   VSC  sagrin_clamp
XRsg   VSC  VSR  Rparasitic r={r_strap_vss}
XRrg   VSR  VSS  Rparasitic r={r_route_vss}
.ends clamp_path
