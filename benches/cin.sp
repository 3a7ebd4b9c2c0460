Sagrin cin: G1's and the ESD's capacitance at the chip's bias
* ==========================================================================
*  cin.sp  Input capacitances, C = Im(Y)/w at 2.45 GHz
* ==========================================================================
.include ../cells/sagrin.sp
.param vdd=1.2
* G1's bias at tt (cells/match.params)
.param vg1=0.598

* --------------------------------------------------------------------------
*  Core, G1 driven, S1, G2 and D2 at AC ground
* --------------------------------------------------------------------------
Vdd   VDD 0 {vdd}
Vg1   G1  0 DC {vg1} AC 1
Vg2   G2  0 {vdd}
Vd2   D2  0 {vdd}
Xcore G1 0 G2 D2 VDD 0 sagrin_core

* --------------------------------------------------------------------------
*  ESD, RFIN at G1's level
* --------------------------------------------------------------------------
Vrf   RF  0 DC {vg1} AC 1
Xesd  RF VDD 0 sagrin_esd

.control
op
ac lin 1 2.45e9 2.45e9
let cg1_ff  = 1e15*imag(-i(vg1))/(2*pi*real(frequency))
let cesd_ff = 1e15*imag(-i(vrf))/(2*pi*real(frequency))
print cg1_ff cesd_ff
.endc
.end
