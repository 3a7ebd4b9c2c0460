* ==========================================================================
*  sagrin_bias.sp  Bias mirror for the core and the follower
* ==========================================================================
* Hand-written. IREF (200 uA from the board) into MB; M1 (20 units, in the
* core) copies it through R_B; M4 (10 units) sinks the follower's 2 mA.
* Drawn by layout/sagrin_bias.py: one row of 13 units, a dummy at each end,
* MB at the centre and five M4 units on either side. The dummies have gate,
* source and drain at VSS, so LVS drops them and they are not listed here.
* Drawn, so no wire loads: extraction gives them.
.subckt sagrin_bias IREF G1 G2 ISNK VDD VSS
* MB: the unit, 2 fingers of 3 um x 0.18 um (M1's finger), diode-connected.
XMB  IREF IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
* C_B: holds MB's gate at RF and filters MB's noise before R_B.
XCB  IREF VSS cap_cmim w=30u l=30u
* R_B: MB gate to G1. 22 squares of rhigh, 36 kohm at tt (24 at ss_hot, 52 at
* ff_cold): its noise current at the gate costs under 0.05 dB next to the
* 50 ohm source.
XRB  IREF G1 VSS rhigh w=0.5u l=11u
* R_CAS and C_CAS: G2 at VDD for DC, tied to VDD at RF, so G2 follows the rail
* under a zap on VDD and M2's gate oxide is not stressed.
XRCAS VDD G2 VSS rhigh w=0.5u l=4u
XCCAS G2 VDD cap_cmim w=30u l=30u
* M4: the follower's sink, 10 separate units (each its own mismatch draw).
XM4a ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4b ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4c ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4d ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4e ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4f ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4g ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4h ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4i ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4j ISNK IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
.ends sagrin_bias
