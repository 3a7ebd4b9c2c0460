* blk: the schematic of the drawn-merge case (a hand-made case)
.subckt blk G G2 A B VSS
* M1 as two instances of two 3 um fingers
XM1a X G A VSS sg13_lv_nmos w=6u l=0.18u ng=2 rfmode=0
XM1b X G A VSS sg13_lv_nmos w=6u l=0.18u ng=2 rfmode=0
* M2 as one of three 5 um fingers
XM2 B G2 X VSS sg13_lv_nmos w=15u l=0.13u
+ ng=3 rfmode=0
XC1 A B cap_cmim w=8u l=8u
.ends blk
