* ==========================================================================
*  sagrin_diff.sp  Differential LNA, two halves, one clamp, hand-written
* ==========================================================================
* Each half is the single-ended chip's signal path with its wiring
* estimates, match, coils and gate resistances (cells/sagrin.sp). The two
* halves share one bias block, one clamp and a damped decap.
.include sagrin.sp
.include sagrin_bias2.sp
.include sagrin_decap.sp

.subckt sagrin_diff RFINP RFINN RFOUTP RFOUTN IREF VDD VSS
Xp     RFINP G1P G2 RFOUTP ISNKP VDD VSS sagrin_half
Xn     RFINN G1N G2 RFOUTN ISNKN VDD VSS sagrin_half
Xbias  IREF G1P G1N G2 ISNKP ISNKN VDD VSS sagrin_bias2
Xclamp VDD VSS clamp_path                   $ clamp behind route, straps
Xdecap VDD VSS sagrin_decap                 $ with the second VDD pad
.ends sagrin_diff

* --------------------------------------------------------------------------
*  One half: ESD, core, Ls, Ld, buffer
* --------------------------------------------------------------------------
* Pseudo-differential: each half's Ls returns to VSS.
.subckt sagrin_half RFIN G1 G2B RFOUT ISNK VDD VSS
Xesd   RFIN VDD VSS sagrin_esd
XCwin  RFIN VSS cparasitic c=20f              $ pad to G1 route, estimate
XRgb   RFIN G1 Rparasitic r={0.1 + r_gate_m1}  $ route 0.1 ohm, estimate; M1's gate
XRg2   G2B G2 Rparasitic r={r_gate_m2}         $ M2's gate
Xcore  G1 S1 G2 D2 VDD VSS sagrin_core
Xls    S1 VSS coil l={ls_esd} q={qls}         $ from sizing/match.py
Xld    VDD D2 coil l={sagrin_ld} q={qld}      $ drain tank, Cd in the core
XRg3   D2 G3 Rparasitic r={r_gate_m3}          $ M3's gate
Xbuf   G3 RFOUT ISNK VDD VSS sagrin_buffer
.ends sagrin_half
