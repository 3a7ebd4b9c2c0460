* cin fixture: the deck's drive sources into known admittances, and a chip
* whose operating point the deck copies. G1 sees 400 fF beside 1 kohm, RF
* 110 fF beside 10 kohm; each real part must not enter the capacitance.
* cg1 and cesd set the two capacitors. The chip holds G1 at 0.55 V, S1 at
* 20 mV, G2 at 1.15 V, D2 at 1.1 V, RFIN at 0.54 V and VDD at 1.19 V.
.param cg1=400f cesd=110f
.subckt chip_op rfin vdd
Vg1o  g1   0 0.55
Vs1o  s1   0 0.02
Vg2o  g2   0 1.15
Vd2o  d2   0 1.1
Vrfo  rfin 0 0.54
Vddo  vdd  0 1.19
.ends chip_op
Xchip RFINC VDDC chip_op
Vdd   vdd 0 1.2
Vg1   g1  0 DC 0 AC 1
Cg1   g1  0 {cg1}
Rg1   g1  0 1k
Vs1   s1  0 DC 0
Vg2   g2  0 1.2
Vd2   d2  0 1.2
Vrf   rf  0 DC 0 AC 1
Cesd  rf  0 {cesd}
Resd  rf  0 10k
