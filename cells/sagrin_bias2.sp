* ==========================================================================
*  sagrin_bias2.sp  Bias mirror for both halves of the differential chip
* ==========================================================================
* Hand-written. Drawn dummies sit at VSS and LVS drops them.
.subckt sagrin_bias2 IREF G1P G1N G2 ISNKP ISNKN VDD VSS
* MB: unit of M1's 3 um x 0.18 um finger
XMB  IREF IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
* C_B: filters MB's noise
XCB  IREF VSS cap_cmim w=30u l=30u

* --------------------------------------------------------------------------
*  R_B to each half's gate
* --------------------------------------------------------------------------
* 36 kohm each, as in the single-ended chip
XRBP IREF G1P VSS rhigh w=0.5u l=11u
XRBN IREF G1N VSS rhigh w=0.5u l=11u

* --------------------------------------------------------------------------
*  R_CAS, C_CAS: the shared cascode gate follows VDD under a zap
* --------------------------------------------------------------------------
XRCAS VDD G2 VSS rhigh w=0.5u l=4u
XCCAS G2 VDD cap_cmim w=30u l=30u

* --------------------------------------------------------------------------
*  M4: each follower's 2 mA sink, 10 units
* --------------------------------------------------------------------------
XM4P01 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4P02 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4P03 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4P04 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4P05 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4P06 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4P07 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4P08 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4P09 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4P10 ISNKP IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N01 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N02 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N03 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N04 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N05 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N06 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N07 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N08 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N09 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
XM4N10 ISNKN IREF VSS VSS sg13_lv_nmos w=6u l=0.18u ng=2
.ends sagrin_bias2
