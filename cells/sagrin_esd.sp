* sagrin_esd: input ESD of RFIN, diodes to both rails. Hand-written.
* Two thick-oxide MOS held off, whose drain junctions are the diodes:
* P+ drain in the PMOS's n-well (RFIN to VDD, forward for a positive zap)
* and N+ drain in the substrate (VSS to RFIN, forward for a negative one).
* Both are reverse-biased at G1's bias (RFIN near 0.5 V), so their junction
* capacitance is part of the shunt that the input match absorbs. as=ad=0:
* the kit computes the junction areas from w and ng.
* Drawn by layout/sagrin_esd.py (one PCell a device, ng=20 each), so the
* cell carries no estimated wire load: extraction gives about 25 fF of
* drain-stripe and bus wiring at RFIN, and the extracted cell reads 82 fF
* at 2.45 GHz and 0.5 V (tt) against 74 fF for this schematic.
.subckt sagrin_esd RFIN VDD VSS
* MP: 100 um of drain edge carries the 1.33 A HBM peak at about 13 mA/um of
* diode perimeter. 20 fingers of 5 um with shared drains (even ng: the ten
* drain stripes sit between gates, the sources and the well ties outside),
* so RFIN sees the smallest drain area for its edge. L = 0.4 um, the
* thick-oxide PMOS minimum. About 37 fF at 2.45 GHz and G1's bias (tt).
* 150 um would lower M1's peak gate voltage in a positive zap by about
* 0.4 V (zapin, ss_hot) for 18 fF more at G1, 200 um by 0.5 V for 37 fF;
* the shunt budget at G1 keeps it at 100 um.
XMP RFIN VDD VDD VDD sg13_hv_pmos w=100u l=0.4u ng=20
* MN: the same 100 um of drain edge for the negative zaps (NS, ND), 20
* fingers of 5 um, shared drains; L = 0.45 um, the thick-oxide NMOS minimum.
* About 37 fF (tt).
XMN RFIN VSS VSS VSS sg13_hv_nmos w=100u l=0.45u ng=20
.ends sagrin_esd
