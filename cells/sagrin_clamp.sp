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
* INV3: 400 um PMOS charges 20 pF in 2 ns
XP3 G N2 VDD VDD sg13_hv_pmos w=400u l=0.4u ng=40
XN3 G N2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* --------------------------------------------------------------------------
*  Clamp NMOS, 10 mm as 20 units of 50 fingers
* --------------------------------------------------------------------------
* 10 mm lowers M1's gate stack in a PS zap
XMC1 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC2 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC3 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC4 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC5 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC6 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC7 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC8 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC9 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC10 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC11 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC12 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC13 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC14 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC15 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC16 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC17 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC18 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC19 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50
XMC20 VDD G VSS VSS sg13_hv_nmos w=500u l=0.45u ng=50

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
