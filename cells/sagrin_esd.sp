* ==========================================================================
*  sagrin_esd.sp  Input ESD of RFIN, diodes to both rails
* ==========================================================================
* Hand-written. Two thick-oxide MOS held off, whose drain junctions are the
* diodes. as=ad=0, so the kit computes the junction areas from w and ng.
.subckt sagrin_esd RFIN VDD VSS
* MP: 100 um drain edge for the 1.33 A HBM peak
XMP RFIN VDD VDD VDD sg13_hv_pmos w=100u l=0.4u ng=20
* MN: the same edge for negative zaps
XMN RFIN VSS VSS VSS sg13_hv_nmos w=100u l=0.45u ng=20
.ends sagrin_esd
