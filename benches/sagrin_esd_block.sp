Sagrin sagrin_esd block: junction capacitance at RFIN and leakage from VDD
* ==========================================================================
*  sagrin_esd_block.sp  The input ESD cell alone, at G1's bias
* ==========================================================================

* --------------------------------------------------------------------------
*  Netlist and parameters
* --------------------------------------------------------------------------
.include ../cells/sagrin_esd.sp
.param vdd=1.2

* Supply, bond wire and the clamp's decap
Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2
Cdec  VDD 0 50p

* 50 ohm source at G1's DC level
Vrf   vrf 0 DC 0.5 AC 1
Rs    vrf RFIN 50

* --------------------------------------------------------------------------
*  Block
* --------------------------------------------------------------------------
Xesd  RFIN VDD 0 sagrin_esd

* --------------------------------------------------------------------------
*  Measures
* --------------------------------------------------------------------------
* Leakage at the operating point, for information, then the admittance into
* RFIN. c_esd_ff is the shunt that the input match absorbs.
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
