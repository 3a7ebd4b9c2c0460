* cin fixture: the deck's two drive sources into known admittances.
* G1 sees 400 fF beside 1 kohm, RF 110 fF beside 10 kohm; each real part
* must not enter the capacitance. cg1 and cesd set the two capacitors.
.param cg1=400f cesd=110f
Vg1   g1 0 DC 0.6 AC 1
Cg1   g1 0 {cg1}
Rg1   g1 0 1k
Vrf   rf 0 DC 0.6 AC 1
Cesd  rf 0 {cesd}
Resd  rf 0 10k
