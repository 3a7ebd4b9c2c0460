Sagrin bias block: mirror ratio of M4 to MB, and the G1 and G2 levels
* ==========================================================================
*  sagrin_bias_block.sp  Bias block alone, mirror ratio, G1 and G2
* ==========================================================================

* --------------------------------------------------------------------------
*  Parameters
* --------------------------------------------------------------------------
.param vdd=1.2 iref=200u
.param rref=1k rfol=40 vfol={vdd - 0.52}
.csparam rrefv={rref} rfolv={rfol}

* Supply through the bond wire
Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2

* Reference through 1 kohm
Iref  vsup nref {iref}
Rref  nref IREF {rref}

* The follower holds ISNK as 40 ohm, its 1/gm, behind vdd - 0.52 V. This
* tracks the top's ISNK within 20 mV at tt, ss_hot and ff_cold.
Vfol  sfol 0 {vfol}
Rfol  sfol ISNK {rfol}

* Gate loads of M1 and M2
Cg1   G1 0 0.5p
Cg2   G2 0 1p

* --------------------------------------------------------------------------
*  Block
* --------------------------------------------------------------------------
XDUT  IREF G1 G2 ISNK VDD 0 sagrin_bias

* --------------------------------------------------------------------------
*  Measures
* --------------------------------------------------------------------------
* Read both currents from the drops on the series resistors, not from the
* sources. A failed operating point then leaves no vector and voids the run.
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
