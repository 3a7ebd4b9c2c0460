* zapin_diff fixture: known waveforms on the nodes zapin_diff's figures
* read, in place of the chip, following the deck's alterparam of pol
* (+1 pos, -1 neg). Typed out by zapin_diff_fixture.py.
*
* Each stress a - b has its own shape f (0 V but for -1 at its slot and
* +0.5 at its rival's, 1.75 ns later), half of it on a and half on b with
* opposite signs: a += v/2*f, b -= v/2*f, with v the mode's value of that
* figure. So a - b peaks at -v with a positive rival v/2, and either node
* alone reads v/2; with every value between 3.1 and 6.2 V no figure moves
* off its own. The current in Lhbm is pol*h, falling from 5 ns to 0 at
* 1005 ns. abort_MODE=1 stops that mode's transient shortly after tkick.
*   slot (ns)  stress
*    4.0  m1_vgs_p   xdut.g1p - xdut.xp.s1
*    7.5  m1_vgb_p   xdut.g1p - VSS
*   11.0  m1_vgd_p   xdut.g1p - xdut.xp.xcore.x
*   14.5  m1_vds_p   xdut.xp.xcore.x - xdut.xp.s1
*   18.0  m2_vds_p   xdut.xp.d2 - xdut.xp.xcore.x
*   21.5  m2_vgs_p   xdut.xp.g2 - xdut.xp.xcore.x
*   25.0  m2_vgd_p   xdut.xp.g2 - xdut.xp.d2
*   28.5  m3_vds_p   VDD - xdut.isnkp
*   32.0  m3_vgs_p   xdut.xp.g3 - xdut.isnkp
*   35.5  m3_vgd_p   xdut.xp.g3 - VDD
*   39.0  m4_vds_p   xdut.isnkp - VSS
*   42.5  m4_vgd_p   IREF - xdut.isnkp
*   46.0  m1_vgs_n   xdut.g1n - xdut.xn.s1
*   49.5  m1_vgb_n   xdut.g1n - VSS
*   53.0  m1_vgd_n   xdut.g1n - xdut.xn.xcore.x
*   56.5  m1_vds_n   xdut.xn.xcore.x - xdut.xn.s1
*   60.0  m2_vds_n   xdut.xn.d2 - xdut.xn.xcore.x
*   63.5  m2_vgs_n   xdut.xn.g2 - xdut.xn.xcore.x
*   67.0  m2_vgd_n   xdut.xn.g2 - xdut.xn.d2
*   70.5  m3_vds_n   VDD - xdut.isnkn
*   74.0  m3_vgs_n   xdut.xn.g3 - xdut.isnkn
*   77.5  m3_vgd_n   xdut.xn.g3 - VDD
*   81.0  m4_vds_n   xdut.isnkn - VSS
*   84.5  m4_vgd_n   IREF - xdut.isnkn
*   88.0  m4_vgs     IREF - VSS
*   91.5  rail       VDD - VSS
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
.param h_pos=1.3 h_neg=1.2 abort_pos=0 abort_neg=0 tkick=50n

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
Vf_m1_vgs_p f_m1_vgs_p 0 PWL(0 0 3.5n 0 4n -1 4.5n 0 5.25n 0 5.75n 0.5 6.25n 0)
Vf_m1_vgb_p f_m1_vgb_p 0 PWL(0 0 7n 0 7.5n -1 8n 0 8.75n 0 9.25n 0.5 9.75n 0)
Vf_m1_vgd_p f_m1_vgd_p 0 PWL(0 0 10.5n 0 11n -1 11.5n 0 12.25n 0 12.75n 0.5 13.25n 0)
Vf_m1_vds_p f_m1_vds_p 0 PWL(0 0 14n 0 14.5n -1 15n 0 15.75n 0 16.25n 0.5 16.75n 0)
Vf_m2_vds_p f_m2_vds_p 0 PWL(0 0 17.5n 0 18n -1 18.5n 0 19.25n 0 19.75n 0.5 20.25n 0)
Vf_m2_vgs_p f_m2_vgs_p 0 PWL(0 0 21n 0 21.5n -1 22n 0 22.75n 0 23.25n 0.5 23.75n 0)
Vf_m2_vgd_p f_m2_vgd_p 0 PWL(0 0 24.5n 0 25n -1 25.5n 0 26.25n 0 26.75n 0.5 27.25n 0)
Vf_m3_vds_p f_m3_vds_p 0 PWL(0 0 28n 0 28.5n -1 29n 0 29.75n 0 30.25n 0.5 30.75n 0)
Vf_m3_vgs_p f_m3_vgs_p 0 PWL(0 0 31.5n 0 32n -1 32.5n 0 33.25n 0 33.75n 0.5 34.25n 0)
Vf_m3_vgd_p f_m3_vgd_p 0 PWL(0 0 35n 0 35.5n -1 36n 0 36.75n 0 37.25n 0.5 37.75n 0)
Vf_m4_vds_p f_m4_vds_p 0 PWL(0 0 38.5n 0 39n -1 39.5n 0 40.25n 0 40.75n 0.5 41.25n 0)
Vf_m4_vgd_p f_m4_vgd_p 0 PWL(0 0 42n 0 42.5n -1 43n 0 43.75n 0 44.25n 0.5 44.75n 0)
Vf_m1_vgs_n f_m1_vgs_n 0 PWL(0 0 45.5n 0 46n -1 46.5n 0 47.25n 0 47.75n 0.5 48.25n 0)
Vf_m1_vgb_n f_m1_vgb_n 0 PWL(0 0 49n 0 49.5n -1 50n 0 50.75n 0 51.25n 0.5 51.75n 0)
Vf_m1_vgd_n f_m1_vgd_n 0 PWL(0 0 52.5n 0 53n -1 53.5n 0 54.25n 0 54.75n 0.5 55.25n 0)
Vf_m1_vds_n f_m1_vds_n 0 PWL(0 0 56n 0 56.5n -1 57n 0 57.75n 0 58.25n 0.5 58.75n 0)
Vf_m2_vds_n f_m2_vds_n 0 PWL(0 0 59.5n 0 60n -1 60.5n 0 61.25n 0 61.75n 0.5 62.25n 0)
Vf_m2_vgs_n f_m2_vgs_n 0 PWL(0 0 63n 0 63.5n -1 64n 0 64.75n 0 65.25n 0.5 65.75n 0)
Vf_m2_vgd_n f_m2_vgd_n 0 PWL(0 0 66.5n 0 67n -1 67.5n 0 68.25n 0 68.75n 0.5 69.25n 0)
Vf_m3_vds_n f_m3_vds_n 0 PWL(0 0 70n 0 70.5n -1 71n 0 71.75n 0 72.25n 0.5 72.75n 0)
Vf_m3_vgs_n f_m3_vgs_n 0 PWL(0 0 73.5n 0 74n -1 74.5n 0 75.25n 0 75.75n 0.5 76.25n 0)
Vf_m3_vgd_n f_m3_vgd_n 0 PWL(0 0 77n 0 77.5n -1 78n 0 78.75n 0 79.25n 0.5 79.75n 0)
Vf_m4_vds_n f_m4_vds_n 0 PWL(0 0 80.5n 0 81n -1 81.5n 0 82.25n 0 82.75n 0.5 83.25n 0)
Vf_m4_vgd_n f_m4_vgd_n 0 PWL(0 0 84n 0 84.5n -1 85n 0 85.75n 0 86.25n 0.5 86.75n 0)
Vf_m4_vgs f_m4_vgs 0 PWL(0 0 87.5n 0 88n -1 88.5n 0 89.25n 0 89.75n 0.5 90.25n 0)
Vf_rail f_rail 0 PWL(0 0 91n 0 91.5n -1 92n 0 92.75n 0 93.25n 0.5 93.75n 0)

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
