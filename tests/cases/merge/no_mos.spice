* blk, extracted by Magic, with no MOS (a hand-made case)
.subckt blk G G2 A B VSS
X8 A B cap_cmim l=8u w=8u
Cw0 G VSS 1.5e-15
.ends blk
