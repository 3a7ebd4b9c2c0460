* blk, extracted by Magic (a hand-made case): seven fingers, a dummy
.subckt blk G G2 A B VSS
X0 x G A VSS sg13_lv_nmos ad=0.57p pd=3.38u as=1.02p ps=6.68u w=3u l=0.18u pre_layout=0
X1 A G x VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.18u pre_layout=0
X4 B G2 x VSS sg13_lv_nmos ad=0.95p pd=5.38u as=1.7p ps=10.68u w=5u l=0.13u pre_layout=0
X2 x G A VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.18u pre_layout=0
X8 A B cap_cmim l=8u w=8u
X3 A G x VSS sg13_lv_nmos ad=1.02p pd=6.68u as=0.62p ps=3.5u w=3u l=0.18u pre_layout=0
X5 x G2 B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X7 VSS VSS VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u as=0 ps=0 w=3u l=0.18u pre_layout=0
X6 B G2 x VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
Cw0 G VSS 1.5e-15
Cw1 x VSS 2e-15
.ends blk
