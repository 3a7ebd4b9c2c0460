* zapin_diff fixture: known waveforms on the nodes zapin_diff's figures
* read, in place of the chip, following the deck's alterparam of pol
* (+1 pos, -1 neg). Typed out by zapin_diff_fixture.py.
*
* Each stress a - b has its own shape f (0 V but for -1 at its slot and
* +0.5 at its rival's, 5 ns later), half of it on a and half on b with
* opposite signs: a += v/2*f, b -= v/2*f, with v the mode's value of that
* figure. So a - b peaks at -v with a positive rival v/2, and either node
* alone reads v/2; with every value between 3.1 and 6.2 V no figure moves
* off its own. The current in Lhbm is pol*h, falling from 5 ns to 0 at
* 1005 ns. abort_MODE=1 stops that mode's transient shortly after tkick.
*   slot (ns)  stress
*    10  m1_vgs_p   xdut.g1p - xdut.xp.s1
*    21  m1_vgb_p   xdut.g1p - VSS
*    32  m1_vgd_p   xdut.g1p - xdut.xp.xcore.x
*    43  m1_vds_p   xdut.xp.xcore.x - xdut.xp.s1
*    54  m2_vds_p   xdut.xp.d2 - xdut.xp.xcore.x
*    65  m2_vgs_p   xdut.xp.g2 - xdut.xp.xcore.x
*    76  m2_vgd_p   xdut.xp.g2 - xdut.xp.d2
*    87  m3_vds_p   VDD - xdut.isnkp
*    98  m3_vgs_p   xdut.xp.g3 - xdut.isnkp
*   109  m3_vgd_p   xdut.xp.g3 - VDD
*   120  m4_vds_p   xdut.isnkp - VSS
*   131  m4_vgd_p   IREF - xdut.isnkp
*   142  m1_vgs_n   xdut.g1n - xdut.xn.s1
*   153  m1_vgb_n   xdut.g1n - VSS
*   164  m1_vgd_n   xdut.g1n - xdut.xn.xcore.x
*   175  m1_vds_n   xdut.xn.xcore.x - xdut.xn.s1
*   186  m2_vds_n   xdut.xn.d2 - xdut.xn.xcore.x
*   197  m2_vgs_n   xdut.xn.g2 - xdut.xn.xcore.x
*   208  m2_vgd_n   xdut.xn.g2 - xdut.xn.d2
*   219  m3_vds_n   VDD - xdut.isnkn
*   230  m3_vgs_n   xdut.xn.g3 - xdut.isnkn
*   241  m3_vgd_n   xdut.xn.g3 - VDD
*   252  m4_vds_n   xdut.isnkn - VSS
*   263  m4_vgd_n   IREF - xdut.isnkn
*   274  m4_vgs     IREF - VSS
*   285  rail       VDD - VSS
.param m1_vgs_p_pos=3.10 m1_vgs_p_neg=3.11 m1_vgs_n_pos=3.12 m1_vgs_n_neg=3.13
.param m1_vgb_p_pos=3.19 m1_vgb_p_neg=3.20 m1_vgb_n_pos=3.21 m1_vgb_n_neg=3.18
.param m1_vgd_p_pos=3.28 m1_vgd_p_neg=3.29 m1_vgd_n_pos=3.26 m1_vgd_n_neg=3.27
.param m1_vds_p_pos=3.37 m1_vds_p_neg=3.34 m1_vds_n_pos=3.35 m1_vds_n_neg=3.36
.param m2_vds_p_pos=3.42 m2_vds_p_neg=3.43 m2_vds_n_pos=3.44 m2_vds_n_neg=3.45
.param m2_vgs_p_pos=3.51 m2_vgs_p_neg=3.52 m2_vgs_n_pos=3.53 m2_vgs_n_neg=3.50
.param m2_vgd_p_pos=3.60 m2_vgd_p_neg=3.61 m2_vgd_n_pos=3.58 m2_vgd_n_neg=3.59
.param m3_vds_p_pos=3.69 m3_vds_p_neg=3.66 m3_vds_n_pos=3.67 m3_vds_n_neg=3.68
.param m3_vgs_p_pos=3.74 m3_vgs_p_neg=3.75 m3_vgs_n_pos=3.76 m3_vgs_n_neg=3.77
.param m3_vgd_p_pos=3.83 m3_vgd_p_neg=3.84 m3_vgd_n_pos=3.85 m3_vgd_n_neg=3.82
.param m4_vds_p_pos=3.92 m4_vds_p_neg=3.93 m4_vds_n_pos=3.90 m4_vds_n_neg=3.91
.param m4_vgd_p_pos=4.01 m4_vgd_p_neg=3.98 m4_vgd_n_pos=3.99 m4_vgd_n_neg=4.00
.param m4_vgs_pos=4.06 m4_vgs_neg=4.07 rail_pos=4.15 rail_neg=4.14
.param h_pos=1.3 h_neg=1.2 abort_pos=0 abort_neg=0 tkick=100n

* the mode's values
.param mpos={pol > 0 ? 1 : 0} mneg={pol < 0 ? 1 : 0}
.param m1_vgs_p={mpos*m1_vgs_p_pos + mneg*m1_vgs_p_neg}
.param m1_vgb_p={mpos*m1_vgb_p_pos + mneg*m1_vgb_p_neg}
.param m1_vgd_p={mpos*m1_vgd_p_pos + mneg*m1_vgd_p_neg}
.param m1_vds_p={mpos*m1_vds_p_pos + mneg*m1_vds_p_neg}
.param m2_vds_p={mpos*m2_vds_p_pos + mneg*m2_vds_p_neg}
.param m2_vgs_p={mpos*m2_vgs_p_pos + mneg*m2_vgs_p_neg}
.param m2_vgd_p={mpos*m2_vgd_p_pos + mneg*m2_vgd_p_neg}
.param m3_vds_p={mpos*m3_vds_p_pos + mneg*m3_vds_p_neg}
.param m3_vgs_p={mpos*m3_vgs_p_pos + mneg*m3_vgs_p_neg}
.param m3_vgd_p={mpos*m3_vgd_p_pos + mneg*m3_vgd_p_neg}
.param m4_vds_p={mpos*m4_vds_p_pos + mneg*m4_vds_p_neg}
.param m4_vgd_p={mpos*m4_vgd_p_pos + mneg*m4_vgd_p_neg}
.param m1_vgs_n={mpos*m1_vgs_n_pos + mneg*m1_vgs_n_neg}
.param m1_vgb_n={mpos*m1_vgb_n_pos + mneg*m1_vgb_n_neg}
.param m1_vgd_n={mpos*m1_vgd_n_pos + mneg*m1_vgd_n_neg}
.param m1_vds_n={mpos*m1_vds_n_pos + mneg*m1_vds_n_neg}
.param m2_vds_n={mpos*m2_vds_n_pos + mneg*m2_vds_n_neg}
.param m2_vgs_n={mpos*m2_vgs_n_pos + mneg*m2_vgs_n_neg}
.param m2_vgd_n={mpos*m2_vgd_n_pos + mneg*m2_vgd_n_neg}
.param m3_vds_n={mpos*m3_vds_n_pos + mneg*m3_vds_n_neg}
.param m3_vgs_n={mpos*m3_vgs_n_pos + mneg*m3_vgs_n_neg}
.param m3_vgd_n={mpos*m3_vgd_n_pos + mneg*m3_vgd_n_neg}
.param m4_vds_n={mpos*m4_vds_n_pos + mneg*m4_vds_n_neg}
.param m4_vgd_n={mpos*m4_vgd_n_pos + mneg*m4_vgd_n_neg}
.param m4_vgs={mpos*m4_vgs_pos + mneg*m4_vgs_neg}
.param rail={mpos*rail_pos + mneg*rail_neg}
.param h={mpos*h_pos + mneg*h_neg} abort={mpos*abort_pos + mneg*abort_neg}

* stress shapes: -1 at the slot, +0.5 at the rival
Vf_m1_vgs_p f_m1_vgs_p 0 PWL(0 0 8.5n 0 10n -1 11.5n 0 13.5n 0 15n 0.5 16.5n 0)
Vf_m1_vgb_p f_m1_vgb_p 0 PWL(0 0 19.5n 0 21n -1 22.5n 0 24.5n 0 26n 0.5 27.5n 0)
Vf_m1_vgd_p f_m1_vgd_p 0 PWL(0 0 30.5n 0 32n -1 33.5n 0 35.5n 0 37n 0.5 38.5n 0)
Vf_m1_vds_p f_m1_vds_p 0 PWL(0 0 41.5n 0 43n -1 44.5n 0 46.5n 0 48n 0.5 49.5n 0)
Vf_m2_vds_p f_m2_vds_p 0 PWL(0 0 52.5n 0 54n -1 55.5n 0 57.5n 0 59n 0.5 60.5n 0)
Vf_m2_vgs_p f_m2_vgs_p 0 PWL(0 0 63.5n 0 65n -1 66.5n 0 68.5n 0 70n 0.5 71.5n 0)
Vf_m2_vgd_p f_m2_vgd_p 0 PWL(0 0 74.5n 0 76n -1 77.5n 0 79.5n 0 81n 0.5 82.5n 0)
Vf_m3_vds_p f_m3_vds_p 0 PWL(0 0 85.5n 0 87n -1 88.5n 0 90.5n 0 92n 0.5 93.5n 0)
Vf_m3_vgs_p f_m3_vgs_p 0 PWL(0 0 96.5n 0 98n -1 99.5n 0 101.5n 0 103n 0.5 104.5n 0)
Vf_m3_vgd_p f_m3_vgd_p 0 PWL(0 0 107.5n 0 109n -1 110.5n 0 112.5n 0 114n 0.5 115.5n 0)
Vf_m4_vds_p f_m4_vds_p 0 PWL(0 0 118.5n 0 120n -1 121.5n 0 123.5n 0 125n 0.5 126.5n 0)
Vf_m4_vgd_p f_m4_vgd_p 0 PWL(0 0 129.5n 0 131n -1 132.5n 0 134.5n 0 136n 0.5 137.5n 0)
Vf_m1_vgs_n f_m1_vgs_n 0 PWL(0 0 140.5n 0 142n -1 143.5n 0 145.5n 0 147n 0.5 148.5n 0)
Vf_m1_vgb_n f_m1_vgb_n 0 PWL(0 0 151.5n 0 153n -1 154.5n 0 156.5n 0 158n 0.5 159.5n 0)
Vf_m1_vgd_n f_m1_vgd_n 0 PWL(0 0 162.5n 0 164n -1 165.5n 0 167.5n 0 169n 0.5 170.5n 0)
Vf_m1_vds_n f_m1_vds_n 0 PWL(0 0 173.5n 0 175n -1 176.5n 0 178.5n 0 180n 0.5 181.5n 0)
Vf_m2_vds_n f_m2_vds_n 0 PWL(0 0 184.5n 0 186n -1 187.5n 0 189.5n 0 191n 0.5 192.5n 0)
Vf_m2_vgs_n f_m2_vgs_n 0 PWL(0 0 195.5n 0 197n -1 198.5n 0 200.5n 0 202n 0.5 203.5n 0)
Vf_m2_vgd_n f_m2_vgd_n 0 PWL(0 0 206.5n 0 208n -1 209.5n 0 211.5n 0 213n 0.5 214.5n 0)
Vf_m3_vds_n f_m3_vds_n 0 PWL(0 0 217.5n 0 219n -1 220.5n 0 222.5n 0 224n 0.5 225.5n 0)
Vf_m3_vgs_n f_m3_vgs_n 0 PWL(0 0 228.5n 0 230n -1 231.5n 0 233.5n 0 235n 0.5 236.5n 0)
Vf_m3_vgd_n f_m3_vgd_n 0 PWL(0 0 239.5n 0 241n -1 242.5n 0 244.5n 0 246n 0.5 247.5n 0)
Vf_m4_vds_n f_m4_vds_n 0 PWL(0 0 250.5n 0 252n -1 253.5n 0 255.5n 0 257n 0.5 258.5n 0)
Vf_m4_vgd_n f_m4_vgd_n 0 PWL(0 0 261.5n 0 263n -1 264.5n 0 266.5n 0 268n 0.5 269.5n 0)
Vf_m4_vgs f_m4_vgs 0 PWL(0 0 272.5n 0 274n -1 275.5n 0 277.5n 0 279n 0.5 280.5n 0)
Vf_rail f_rail 0 PWL(0 0 283.5n 0 285n -1 286.5n 0 288.5n 0 290n 0.5 291.5n 0)

* the chip's nodes
Bg1p xdut.g1p 0 V = 0.5*({m1_vgs_p}*v(f_m1_vgs_p) +{m1_vgb_p}*v(f_m1_vgb_p) +{m1_vgd_p}*v(f_m1_vgd_p))
Bs1p xdut.xp.s1 0 V = 0.5*(-{m1_vgs_p}*v(f_m1_vgs_p) -{m1_vds_p}*v(f_m1_vds_p))
Bvss VSS 0 V = 0.5*(-{m1_vgb_p}*v(f_m1_vgb_p) -{m4_vds_p}*v(f_m4_vds_p) -{m1_vgb_n}*v(f_m1_vgb_n) -{m4_vds_n}*v(f_m4_vds_n) -{m4_vgs}*v(f_m4_vgs) -{rail}*v(f_rail))
Bxp xdut.xp.xcore.x 0 V = 0.5*(-{m1_vgd_p}*v(f_m1_vgd_p) +{m1_vds_p}*v(f_m1_vds_p) -{m2_vds_p}*v(f_m2_vds_p) -{m2_vgs_p}*v(f_m2_vgs_p))
Bd2p xdut.xp.d2 0 V = 0.5*({m2_vds_p}*v(f_m2_vds_p) -{m2_vgd_p}*v(f_m2_vgd_p))
Bg2p xdut.xp.g2 0 V = 0.5*({m2_vgs_p}*v(f_m2_vgs_p) +{m2_vgd_p}*v(f_m2_vgd_p))
Bvdd VDD 0 V = 0.5*({m3_vds_p}*v(f_m3_vds_p) -{m3_vgd_p}*v(f_m3_vgd_p) +{m3_vds_n}*v(f_m3_vds_n) -{m3_vgd_n}*v(f_m3_vgd_n) +{rail}*v(f_rail))
Bsnkp xdut.isnkp 0 V = 0.5*(-{m3_vds_p}*v(f_m3_vds_p) -{m3_vgs_p}*v(f_m3_vgs_p) +{m4_vds_p}*v(f_m4_vds_p) -{m4_vgd_p}*v(f_m4_vgd_p))
Bg3p xdut.xp.g3 0 V = 0.5*({m3_vgs_p}*v(f_m3_vgs_p) +{m3_vgd_p}*v(f_m3_vgd_p))
Bir IREF 0 V = 0.5*({m4_vgd_p}*v(f_m4_vgd_p) +{m4_vgd_n}*v(f_m4_vgd_n) +{m4_vgs}*v(f_m4_vgs))
Bg1n xdut.g1n 0 V = 0.5*({m1_vgs_n}*v(f_m1_vgs_n) +{m1_vgb_n}*v(f_m1_vgb_n) +{m1_vgd_n}*v(f_m1_vgd_n))
Bs1n xdut.xn.s1 0 V = 0.5*(-{m1_vgs_n}*v(f_m1_vgs_n) -{m1_vds_n}*v(f_m1_vds_n))
Bxn xdut.xn.xcore.x 0 V = 0.5*(-{m1_vgd_n}*v(f_m1_vgd_n) +{m1_vds_n}*v(f_m1_vds_n) -{m2_vds_n}*v(f_m2_vds_n) -{m2_vgs_n}*v(f_m2_vgs_n))
Bd2n xdut.xn.d2 0 V = 0.5*({m2_vds_n}*v(f_m2_vds_n) -{m2_vgd_n}*v(f_m2_vgd_n))
Bg2n xdut.xn.g2 0 V = 0.5*({m2_vgs_n}*v(f_m2_vgs_n) +{m2_vgd_n}*v(f_m2_vgd_n))
Bsnkn xdut.isnkn 0 V = 0.5*(-{m3_vds_n}*v(f_m3_vds_n) -{m3_vgs_n}*v(f_m3_vgs_n) +{m4_vds_n}*v(f_m4_vds_n) -{m4_vgd_n}*v(f_m4_vgd_n))
Bg3n xdut.xn.g3 0 V = 0.5*({m3_vgs_n}*v(f_m3_vgs_n) +{m3_vgd_n}*v(f_m3_vgd_n))

* the zap current
Vhs   hs 0 PWL(0 0 5n 1 1005n 0)
Bh    0 hv I = {pol*h}*v(hs)
Lhbm  hv 0 1u

* runaway node (C dv/dt = 1 mA/V^2 v^2) kicked at tkick when abort=1
Vkick kick 0 PWL(0 0 {tkick} 0 {tkick+0.1n} {abort})
Rkick kick run 1k
Crun  run 0 1p
Brun  0 run I = 1m*v(run)*v(run)
