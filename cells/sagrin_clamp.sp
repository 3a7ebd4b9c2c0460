* sagrin_clamp: RC-triggered rail clamp and damped supply decap. Hand-written.
* Every device is thick-oxide (sg13_hv) or passive: nothing thin-oxide sits
* across the rails. A fast rise of VDD (a zap) leaves RC low for the trigger
* time; three inverters then hold the clamp NMOS gate at VDD. A power-up
* ramp lets RC follow VDD, so the gate stays low. In steady state RC = VDD,
* G = VSS and the clamp is off.
.subckt sagrin_clamp VDD VSS

* --- RC trigger: tau = 430 kohm x 5.05 pF = 2.2 us at tt.
* rppd rather than rhigh: its spread and temperature drift are small (0.82x
* at bcs and 85 C, 1.2x at wcs and -40 C, against 0.59x and 1.58x for
* rhigh), so one tau gives both the hold under an HBM pulse at bcs (the
* trigger is still on when the pulse has decayed, zapin at ss_hot) and
* no firing on a 10 us power-up ramp at wcs (clamp_ramp at ss_cold).
* Six segments of 0.5 um x 141 um (about 282 squares, 72 kohm each with
* their heads), drawn as six straight PCells joined head to head by Metal1.
XRT1 VDD R1 VSS rppd w=0.5u l=141u
XRT2 R1  R2 VSS rppd w=0.5u l=141u
XRT3 R2  R3 VSS rppd w=0.5u l=141u
XRT4 R3  R4 VSS rppd w=0.5u l=141u
XRT5 R4  R5 VSS rppd w=0.5u l=141u
XRT6 R5  RC VSS rppd w=0.5u l=141u
* C_T: 58 um x 58 um of MIM, 5.05 pF at 1.5 fF/um2.
XCT  RC VSS cap_cmim w=58u l=58u

* --- Inverter chain RC -> N1 -> N2 -> G.
* INV1: P:N = 8:4 um puts its trip point near VDD/2. A stronger PMOS (8:1)
* lifts the trip point and lengthens the hold, but then a 10 us ramp at
* ff_hot half-opens the clamp (10 mA drawn); at 8:4 it draws 21 uA.
XP1 N1 RC VDD VDD sg13_hv_pmos w=8u l=0.4u ng=2
XN1 N1 RC VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2
* INV2: a strong NMOS pulls N2 low fast while VDD is still low at the start
* of a zap, so INV3's PMOS turns on early.
XP2 N2 N1 VDD VDD sg13_hv_pmos w=16u l=0.4u ng=2
XN2 N2 N1 VSS VSS sg13_hv_nmos w=48u l=0.45u ng=6
* INV3: the 400 um PMOS charges the clamp gate (about 20 pF) to VDD within
* about 2 ns of a zap's start. Under an HBM edge (3 ns rise) the damped
* decap first holds VDD only through its 3 ohm, so the clamp must be on
* early: with INV1 at 2:1 um, INV2 at 8:4 um and a 160 um INV3 the rail
* overshot to 3.5 V at ss_hot, with this chain to 3.0 V (6 mm clamp, the
* PS zap of zapin).
* The 40 um NMOS holds G at VSS in operation against coupling from VDD.
XP3 G N2 VDD VDD sg13_hv_pmos w=400u l=0.4u ng=40
XN3 G N2 VSS VSS sg13_hv_nmos w=40u l=0.45u ng=4

* --- Clamp NMOS: 10 mm, 1000 fingers of 10 um, L = 0.45 um (minimum).
* With its gate at VDD it carries 1 A at about 1.65 V at ss_hot (0.1 mA/um;
* the weakest corner, 0.72x of tt at 85 C), 2.04 V at the pin with the
* straps (zap). 3 to 4 mm would hold the 1 A step under 3.0 V, but a
* positive zap on RFIN with VSS grounded (PS) puts this clamp's voltage in
* series with the PMOS diode on M1's gate: 10 mm takes about 0.4 V off
* that stack against 6 mm (zapin, ss_hot). Its off-state leakage at 85 C
* is the larger part of the clamp's (leak).
* Drawn as 20 units of 50 fingers (w=500u) in one row, each with its own
* substrate tie: the same 20 instances here.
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

* --- Supply decap: 155 pF. VDD is the tank's RF ground behind a 1 nH,
* 0.2 ohm bond wire; bare, 155 pF would resonate with it near 400 MHz.
* The kit allows at most 5625 um2 in one MIM (MIM.g), so every cap larger
* than that is drawn, and written, as equal MIMs in parallel.
* C_A: 10 pF undamped (82 um x 82 um as two of 41 um x 82 um), the
* high-frequency path.
XCA1 VDD VSS cap_cmim w=41u l=82u
XCA2 VDD VSS cap_cmim w=41u l=82u
* C_B: 8 x 18 pF (110 um x 110 um, each as four of 55 um x 55 um), each
* with its own rppd of 25 ohm at tt (8 um x 0.5 um, the PCell's shortest,
* most of it the two heads): 145 pF behind 3.1 ohm, near sqrt(L/C) of the
* bond wire, so the resonance is damped. |Z(VDD)| stays under 4.1 ohm
* from 0.1 to 10 GHz at every corner (clamp alone, schematic before the
* split; the sp bench judges it on the chip).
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

* Drawn: the wire loads are in the extracted netlist, no longer estimated here.
.ends sagrin_clamp
