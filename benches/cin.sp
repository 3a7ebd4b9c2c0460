Sagrin cin: G1's and the ESD's capacitance at the chip's bias
* ==========================================================================
*  cin.sp  Input capacitances, C = Im(Y)/w at 2.45 GHz
* ==========================================================================
* The chip's operating point at the corner sets the bias of the core and
* of the ESD, each measured on its own. The drives start at 0 V, so one that
* took no bias from the chip gives no figure.
.include ../cells/sagrin.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8

* --------------------------------------------------------------------------
*  Chip at its operating point
* --------------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDDC 0.2
Iref  vsup IREFC {iref}
Cpad  RFINC 0 {cpad}
Xchip RFINC RFOUTC IREFC VDDC 0 sagrin
Cload RFOUTC 0 {cload}
Rload RFOUTC 0 50

* --------------------------------------------------------------------------
*  Core, G1 driven, S1, G2 and D2 at AC ground
* --------------------------------------------------------------------------
Vdd   VDD 0 {vdd}
Vg1   G1  0 DC 0 AC 1
Vs1   S1  0 DC 0
Vg2   G2  0 {vdd}
Vd2   D2  0 {vdd}
Xcore G1 S1 G2 D2 VDD 0 sagrin_core

* --------------------------------------------------------------------------
*  ESD, RFIN at its level in the chip
* --------------------------------------------------------------------------
Vrf   RF  0 DC 0 AC 1
Xesd  RF VDD 0 sagrin_esd

.control
* --------------------------------------------------------------------------
*  Bias from the chip
* --------------------------------------------------------------------------
op
let bias_g1_v  = v(xchip.g1)
let bias_s1_v  = v(xchip.s1)
let bias_g2_v  = v(xchip.g2)
let bias_d2_v  = v(xchip.d2)
let bias_rf_v  = v(rfinc)
let bias_vdd_v = v(vddc)
print bias_g1_v bias_s1_v bias_g2_v bias_d2_v bias_rf_v bias_vdd_v
alter vg1 dc = bias_g1_v
alter vs1 dc = bias_s1_v
alter vg2 dc = bias_g2_v
alter vd2 dc = bias_d2_v
alter vrf dc = bias_rf_v
alter vdd dc = bias_vdd_v

* --------------------------------------------------------------------------
*  Capacitances at 2.45 GHz
* --------------------------------------------------------------------------
op
let held_g1_v = v(g1)
let held_rf_v = v(rf)
print held_g1_v held_rf_v
ac lin 1 2.45e9 2.45e9
let cg1_ff  = 1e15*imag(-i(vg1))/(2*pi*real(frequency))
let cesd_ff = 1e15*imag(-i(vrf))/(2*pi*real(frequency))
if @vg1[dc] gt 0
  print cg1_ff
end
if @vrf[dc] gt 0
  print cesd_ff
end
.endc
.end
