Sagrin bias2 block: both sinks' ratios to MB and their imbalance
* ==========================================================================
*  sagrin_bias2_block.sp  Bias block of both halves, sink ratios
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

* Each follower holds its sink as 40 ohm, its 1/gm, behind vdd - 0.52 V,
* as in the single-ended bias bench
Vfol  sfol 0 {vfol}
RfolP sfol ISNKP {rfol}
RfolN sfol ISNKN {rfol}

* Gate loads of each half's M1 and both M2
Cg1P  G1P 0 0.5p
Cg1N  G1N 0 0.5p
Cg2   G2  0 2p

* --------------------------------------------------------------------------
*  Block
* --------------------------------------------------------------------------
XDUT  IREF G1P G1N G2 ISNKP ISNKN VDD 0 sagrin_bias2

* --------------------------------------------------------------------------
*  Measures
* --------------------------------------------------------------------------
* Read every current from the drop on its series resistor, not from the
* sources. A failed operating point then leaves no vector and voids the run.
.control
save nref IREF sfol ISNKP ISNKN G1P G1N G2
op
let iref_ua = 1e6*(v(nref) - v(IREF))/rrefv
let isnkp_ma = 1e3*(v(sfol) - v(ISNKP))/rfolv
let isnkn_ma = 1e3*(v(sfol) - v(ISNKN))/rfolv
let m4p_ratio = 1e3*isnkp_ma/iref_ua
let m4n_ratio = 1e3*isnkn_ma/iref_ua
* Imbalance against the two sinks' mean, sign dropped
let sink_imbalance_pct = 200*abs(isnkp_ma - isnkn_ma)/(isnkp_ma + isnkn_ma)
let g1p_v = v(G1P)
let g1n_v = v(G1N)
let g2_v = v(G2)
print m4p_ratio m4n_ratio sink_imbalance_pct isnkp_ma isnkn_ma iref_ua g1p_v g1n_v g2_v
.endc
.end
