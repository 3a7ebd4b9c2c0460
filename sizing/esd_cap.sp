Sagrin C_ESD: small-signal capacitance of sagrin_esd at G1's bias
* ==========================================================================
*  esd_cap.sp  C_ESD = Im(Y)/w of the ESD at RFIN
* ==========================================================================

* --------------------------------------------------------------------------
*  Filled per run by match.py
* --------------------------------------------------------------------------
@HEADER@
@NETLIST@

* --------------------------------------------------------------------------
*  ESD at G1's bias
* --------------------------------------------------------------------------
Vdd  VDD  0 {vdd}
Vrf  RFIN 0 DC @VG1@ AC 1
Xesd RFIN VDD 0 sagrin_esd

.control
set numdgt=12
op
ac lin 1 @FREQ@ @FREQ@
let c_esd = imag(-i(vrf))/(2*pi*real(frequency))
print c_esd
.endc
.end
