* The cells of bench fullcap (a hand-made case)
* sagrin_core, extracted by Magic
.subckt sagrin_core G1 S1 G2 D2 VDD VSS
X0 D2 G2 x VSS sg13_lv_nmos w=5u l=0.13u pre_layout=0 rfmode=1
X1 x G1 S1 VSS sg13_lv_nmos w=3u l=0.18u PRE_LAYOUT = 0 rfmode=1
X2 x G1 S1 VSS sg13_lv_nmos w=3u l=0.18u pre_layout=0.5 rfmode=1
C0 G1 VSS 1.5f
.ends sagrin_core
* sagrin_esd, extracted by Magic
.subckt sagrin_esd RFIN VDD VSS
X0 RFIN VSS VSS VSS sg13_hv_nmos w=5u l=0.45u pre_layout=0
.ends sagrin_esd
* sagrin_buffer
.subckt sagrin_buffer IN OUT ISNK VDD VSS
XM3 VDD IN ISNK VSS sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1
.ends sagrin_buffer
