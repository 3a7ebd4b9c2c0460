* ==========================================================================
*  sagrin_bias.sp  Bias mirror for the core and the follower
* ==========================================================================
* Hand-written. Drawn dummies sit at VSS and LVS drops them.
.subckt sagrin_bias IREF G1 G2 ISNK VDD VSS
* MB: unit of M1's 3 um x 0.18 um finger
XMB  IREF IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
* C_B: filters MB's noise
XCB  IREF VSS cap_cmim w=30u l=30u
* R_B: 36 kohm, under 0.05 dB of NF
XRB  IREF G1 VSS rhigh w=0.5u l=11u
* R_CAS, C_CAS: G2 follows VDD under a zap
XRCAS VDD G2 VSS rhigh w=0.5u l=4u
XCCAS G2 VDD cap_cmim w=30u l=30u
* M4: follower's 2 mA sink, 10 units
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
