Sagrin bias block: mirror ratio of M4 to MB, and the G1 and G2 levels
* ==========================================================================
*  sagrin_bias_block.sp  Bias block alone: mirror ratio, G1, G2
* ==========================================================================
* The board's reference {iref} comes from the supply through 1 kohm into
* IREF; {vdd} reaches VDD through the 1 nH, 0.2 ohm bond wire. ISNK is held
* by the follower as a Thevenin source: 40 ohm (its 1/gm near 25 mS) behind
* vdd - 0.52 V, which puts ISNK near vdd - 0.6 V at 2 mA. The top's
* operating point (schematic) reads ISNK 0.60, 0.52 and 0.66 V at tt,
* ss_hot and ff_cold, and this tracks it within 20 mV. G1 and G2 carry
* roughly M1's and M2's gate capacitance; they draw no DC current, so these
* loads do not enter the figures.
* Both currents are read from the drops on the series resistors, not from
* the sources, so a failed operating point leaves no vector and voids the
* run.
.param vdd=1.2 iref=200u
.param rref=1k rfol=40 vfol={vdd - 0.52}
.csparam rrefv={rref} rfolv={rfol}

Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2

Iref  vsup nref {iref}
Rref  nref IREF {rref}
Vfol  sfol 0 {vfol}
Rfol  sfol ISNK {rfol}
Cg1   G1 0 0.5p
Cg2   G2 0 1p

XDUT  IREF G1 G2 ISNK VDD 0 sagrin_bias

.control
save nref IREF sfol ISNK G1 G2 VDD
op
let iref_ua = 1e6*(v(nref) - v(IREF))/rrefv
let isnk_ma = 1e3*(v(sfol) - v(ISNK))/rfolv
let m4_ratio = 1e3*isnk_ma/iref_ua
let isnk_v = v(ISNK)
let g1_v = v(G1)
let g2_v = v(G2)
print m4_ratio isnk_ma iref_ua isnk_v g1_v g2_v
.endc
.end
