Sagrin decap block: capacitance and damping resistance at 100 MHz
* ==========================================================================
*  sagrin_decap_block.sp  Damped decap alone, series C and R
* ==========================================================================

* --------------------------------------------------------------------------
*  Parameters
* --------------------------------------------------------------------------
.param vdd=1.2

* VDD held at the supply with a 1 V AC probe, VSS at ground. The gates sit
* at the corner's vdd, which sets the channels' inversion.
Vdd   VDD 0 DC {vdd} AC 1

* --------------------------------------------------------------------------
*  Block
* --------------------------------------------------------------------------
XDUT  VDD 0 sagrin_decap

* --------------------------------------------------------------------------
*  Measures
* --------------------------------------------------------------------------
* The block as one series R and C at 100 MHz: eight equal branches of R
* and C read exactly 8 C behind R/8, and a shunt from VDD to VSS (the
* gates' bulk, the wiring) lowers the R read. Both come from the one
* complex impedance, so a failed run leaves no vector and no figure.
.control
save VDD i(Vdd)
ac lin 1 100e6 100e6
* Real vectors only: the AC plot's own are complex and print two parts.
let zdecap = v(VDD)/(-i(Vdd))
let fmeas = real(frequency)
let decap_c_pf = -1e12/(2*pi*fmeas*imag(zdecap))
let decap_r_ohm = real(zdecap)
let decap_f_mhz = fmeas/1e6
print decap_c_pf decap_r_ohm decap_f_mhz
.endc
.end
