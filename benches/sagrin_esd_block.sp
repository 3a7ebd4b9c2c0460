Sagrin sagrin_esd block: junction capacitance at RFIN and leakage from VDD
* ==========================================================================
*  sagrin_esd_block.sp  The input ESD cell alone, at G1's bias
* ==========================================================================
* RFIN is held near G1's DC level (0.5 V) through the 50 ohm source with
* 1 V of AC on it; VDD comes from {vdd} through the 1 nH, 0.2 ohm bond wire
* and is held at RF by 50 pF of on-die decap (the clamp's). The admittance
* into RFIN is Y = I/V(RFIN), I the source's current through its 50 ohm:
* c_esd_ff = Im(Y)/w at 2.45 GHz is the shunt that the input match
* absorbs, g_esd_us = Re(Y) its loss. At the operating point,
* esd_vdd_leak_na is what the cell draws from VDD and esd_rfin_leak_na what
* it takes from RFIN (information).
.include ../cells/sagrin_esd.sp
.param vdd=1.2

Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2
Cdec  VDD 0 50p

Vrf   vrf 0 DC 0.5 AC 1
Rs    vrf RFIN 50
Xesd  RFIN VDD 0 sagrin_esd

.control
set numdgt=8
op
let esd_vdd_leak_na = -i(vsup)*1e9
let esd_rfin_leak_na = -i(vrf)*1e9
print esd_vdd_leak_na esd_rfin_leak_na
ac lin 1 2.45e9 2.45e9
let irf = (v(vrf) - v(RFIN))/50
let yin = irf/v(RFIN)
let c_esd_ff = imag(yin)/(2*pi*2.45e9)*1e15
let g_esd_us = real(yin)*1e6
print c_esd_ff g_esd_us
.endc
.end
