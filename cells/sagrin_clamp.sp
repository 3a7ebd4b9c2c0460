* ==========================================================================
*  sagrin_clamp.sp  RC-triggered rail clamp and damped decap
* ==========================================================================
* Hand-written. Every device is thick-oxide or passive.
.subckt sagrin_clamp VDD VSS

* --------------------------------------------------------------------------
*  RC trigger, tau 2.2 us at tt
* --------------------------------------------------------------------------
* rppd, whose small spread gives both hold and ramp
XRT1 VDD R1 VSS rppd w=0.5u l=141u
XRT2 R1  R2 VSS rppd w=0.5u l=141u
XRT3 R2  R3 VSS rppd w=0.5u l=141u
XRT4 R3  R4 VSS rppd w=0.5u l=141u
XRT5 R4  R5 VSS rppd w=0.5u l=141u
XRT6 R5  RC VSS rppd w=0.5u l=141u
* C_T: 5.05 pF of MIM
XCT  RC VSS cap_cmim w=58u l=58u

* --------------------------------------------------------------------------
*  Inverter chain RC, N1, N2, G
* --------------------------------------------------------------------------
* INV1: P:N 8:4 trips near VDD/2
XP1 N1 RC VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XN1 N1 RC VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
* INV2: strong NMOS, early INV3
XP2 N2 N1 VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XN2 N2 N1 VSS VSS sg13_hv_nmos w=48u l=0.45u ng=6
* INV3: 400 um PMOS holds the gate at the rail
XP3 G N2 VDD VDD sg13_hv_pmos w=400u l=0.4u ng=40
XN3 G N2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* --------------------------------------------------------------------------
*  Gate coupling and bleed
* --------------------------------------------------------------------------
* C_G: 96 pF from the rail lifts G with a zap's edge, before the
* inverters have a supply; 48 pF left M2 at 1.51 V at ss_hot (zapin)
XCG1 VDD G cap_cmim w=148.5u l=36u
XCG2 VDD G cap_cmim w=148.5u l=36u
XCG3 VDD G cap_cmim w=148.5u l=36u
XCG4 VDD G cap_cmim w=148.5u l=36u
XCG5 VDD G cap_cmim w=148.5u l=36u
XCG6 VDD G cap_cmim w=148.5u l=36u
XCG7 VDD G cap_cmim w=148.5u l=36u
XCG8 VDD G cap_cmim w=148.5u l=36u
XCG9 VDD G cap_cmim w=148.5u l=36u
XCG10 VDD G cap_cmim w=148.5u l=36u
XCG11 VDD G cap_cmim w=148.5u l=36u
XCG12 VDD G cap_cmim w=148.5u l=36u
* R_G: 40 kohm holds G while INV3 has no supply
XRG  G VSS VSS rppd w=0.5u l=76u

* --------------------------------------------------------------------------
*  Clamp NMOS, 25 mm as 20 units of two rows of 50 fingers
* --------------------------------------------------------------------------
* 25 mm: the rail 1.9 V at 1.29 A from RFIN at tt (10 mm gave 2.85 V)
XMC1a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC1b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC2a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC2b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC3a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC3b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC4a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC4b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC5a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC5b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC6a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC6b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC7a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC7b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC8a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC8b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC9a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC9b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC10a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC10b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC11a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC11b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC12a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC12b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC13a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC13b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC14a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC14b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC15a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC15b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC16a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC16b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC17a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC17b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC18a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC18b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC19a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC19b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC20a VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50
XMC20b VDD G VSS VSS sg13_hv_nmos w=625u l=0.45u ng=50

* --------------------------------------------------------------------------
*  Supply decap, 155 pF in MIMs of at most 5625 um2
* --------------------------------------------------------------------------
* C_A: 10 pF undamped
XCA1 VDD VSS cap_cmim w=41u l=82u
XCA2 VDD VSS cap_cmim w=41u l=82u
* C_B: 8 x 18 pF, each behind 25 ohm
XCB1a VDD B1 cap_cmim w=55u l=55u
XCB1b VDD B1 cap_cmim w=55u l=55u
XCB1c VDD B1 cap_cmim w=55u l=55u
XCB1d VDD B1 cap_cmim w=55u l=55u
XRB1 B1 VSS VSS rppd w=8u l=0.5u
XCB2a VDD B2 cap_cmim w=55u l=55u
XCB2b VDD B2 cap_cmim w=55u l=55u
XCB2c VDD B2 cap_cmim w=55u l=55u
XCB2d VDD B2 cap_cmim w=55u l=55u
XRB2 B2 VSS VSS rppd w=8u l=0.5u
XCB3a VDD B3 cap_cmim w=55u l=55u
XCB3b VDD B3 cap_cmim w=55u l=55u
XCB3c VDD B3 cap_cmim w=55u l=55u
XCB3d VDD B3 cap_cmim w=55u l=55u
XRB3 B3 VSS VSS rppd w=8u l=0.5u
XCB4a VDD B4 cap_cmim w=55u l=55u
XCB4b VDD B4 cap_cmim w=55u l=55u
XCB4c VDD B4 cap_cmim w=55u l=55u
XCB4d VDD B4 cap_cmim w=55u l=55u
XRB4 B4 VSS VSS rppd w=8u l=0.5u
XCB5a VDD B5 cap_cmim w=55u l=55u
XCB5b VDD B5 cap_cmim w=55u l=55u
XCB5c VDD B5 cap_cmim w=55u l=55u
XCB5d VDD B5 cap_cmim w=55u l=55u
XRB5 B5 VSS VSS rppd w=8u l=0.5u
XCB6a VDD B6 cap_cmim w=55u l=55u
XCB6b VDD B6 cap_cmim w=55u l=55u
XCB6c VDD B6 cap_cmim w=55u l=55u
XCB6d VDD B6 cap_cmim w=55u l=55u
XRB6 B6 VSS VSS rppd w=8u l=0.5u
XCB7a VDD B7 cap_cmim w=55u l=55u
XCB7b VDD B7 cap_cmim w=55u l=55u
XCB7c VDD B7 cap_cmim w=55u l=55u
XCB7d VDD B7 cap_cmim w=55u l=55u
XRB7 B7 VSS VSS rppd w=8u l=0.5u
XCB8a VDD B8 cap_cmim w=55u l=55u
XCB8b VDD B8 cap_cmim w=55u l=55u
XCB8c VDD B8 cap_cmim w=55u l=55u
XCB8d VDD B8 cap_cmim w=55u l=55u
XRB8 B8 VSS VSS rppd w=8u l=0.5u

.ends sagrin_clamp
