* The cells of a schematic run (a hand-made case): nothing at pre_layout=0
.subckt sagrin_core G1 S1 G2 D2 VDD VSS
X1 x G1 S1 VSS sg13_lv_nmos w=3u l=0.18u rfmode=1
.ends sagrin_core
