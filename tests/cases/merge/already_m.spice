.subckt blk A B
X0 A g B B sg13_hv_nmos w=10u l=0.45u m=4
.ends
