* zapin fixture: known waveforms on the nodes zapin's figures read, in
* place of the chip, following the deck's alterparam lines: pol (+1, -1)
* and which rail is grounded (rgs or rgd = 1 mohm) name the mode.
*
* Each stress a - b has its own shape f (0 V but for -1 at its slot and
* +0.5 at its rival's), half of it on a and half on b with opposite signs:
* a += v/2*f, b -= v/2*f, with v the mode's value of that figure. So a - b
* peaks at -v with a positive rival v/2, and either node alone reads v/2.
* Slots are apart, so another stress that shares a node sees v/2 of this
* one; with every value between 3.1 and 6.2 V no figure moves off its own.
*   slot (ns), rival   stress
*   15, 25    M1 vgs  G1 - S1        230, 236  M1 vgb  G1 - VSS
*   45, 35    M1 vgd  G1 - X         248, 242  M3 vds  VDD - ISNK
*   55, 65    M1 vds  X - S1         254, 260  M3 vgd  G3 - VDD
*   85, 75    M2 vds  D2 - X         272, 266  M4 vds  ISNK - VSS
*   95, 105   M2 vgs  G2 - X         278, 284  M4 vgs  IREF - VSS
*   125, 115  M2 vgd  G2 - D2        296, 290  rail    VDD - VSS
*   135, 145  M3 vgs  G3 - ISNK      (in PS the rail's slot is at 800 ns)
*   165, 155  M4 vgd  IREF - ISNK
* Stresses on a rail come after 225 ns, clear of the clamp in PS. There the
* rail is 4*(605 - t)/600 V (t in ns) from 190 to 220 ns, 0 V before 185
* and after 225 ns but for -vdd_ps at 800 ns; the clamp gate (over VSS) is
* 0.95 of that ramp until 200 ns, then falls to 0 V at 210 ns. The current
* in Lhbm is pol*h, falling from 5 ns to 0 at 1005 ns. RFIN is saved by the
* deck but read by no figure: it stays at 0 V, so a figure reading it in
* place of G1 is off. abort_MODE=1 stops that mode's transient shortly
* after tkick.
*
* Values (V): the figure's row base plus 0.01 V per mode, turned round so
* that each mode holds the worst of some figures.
.param m1_vgs_ps=3.10 m1_vgs_ns=3.11 m1_vgs_pd=3.12 m1_vgs_nd=3.13
.param m1_vgb_ps=3.17 m1_vgb_ns=3.18 m1_vgb_pd=3.19 m1_vgb_nd=3.16
.param m1_vgd_ps=3.24 m1_vgd_ns=3.25 m1_vgd_pd=3.22 m1_vgd_nd=3.23
.param m1_vds_ps=3.31 m1_vds_ns=3.28 m1_vds_pd=3.29 m1_vds_nd=3.30
.param m2_vds_ps=3.34 m2_vds_ns=3.35 m2_vds_pd=3.36 m2_vds_nd=3.37
.param m2_vgs_ps=3.41 m2_vgs_ns=3.42 m2_vgs_pd=3.43 m2_vgs_nd=3.40
.param m2_vgd_ps=3.48 m2_vgd_ns=3.49 m2_vgd_pd=3.46 m2_vgd_nd=3.47
.param m3_vds_ps=3.55 m3_vds_ns=3.52 m3_vds_pd=3.53 m3_vds_nd=3.54
.param m3_vgs_ps=3.58 m3_vgs_ns=3.59 m3_vgs_pd=3.60 m3_vgs_nd=3.61
.param m3_vgd_ps=3.65 m3_vgd_ns=3.66 m3_vgd_pd=3.67 m3_vgd_nd=3.64
.param m4_vds_ps=3.72 m4_vds_ns=3.73 m4_vds_pd=3.70 m4_vds_nd=3.71
.param m4_vgs_ps=3.79 m4_vgs_ns=3.76 m4_vgs_pd=3.77 m4_vgs_nd=3.78
.param m4_vgd_ps=3.82 m4_vgd_ns=3.83 m4_vgd_pd=3.84 m4_vgd_nd=3.85
.param vdd_ps=3.89 vdd_ns=3.90 vdd_pd=3.91 vdd_nd=3.88
.param h_ps=1.2 h_ns=1.1 h_pd=1.0 h_nd=0.9 rmp=4
.param abort_ps=0 abort_ns=0 abort_pd=0 abort_nd=0 tkick=100n

* the mode's values
.param mps={pol > 0 && rgs < 1 ? 1 : 0} mns={pol < 0 && rgs < 1 ? 1 : 0}
.param mpd={pol > 0 && rgd < 1 ? 1 : 0} mnd={pol < 0 && rgd < 1 ? 1 : 0}
.param m1_vgs={mps*m1_vgs_ps + mns*m1_vgs_ns + mpd*m1_vgs_pd + mnd*m1_vgs_nd}
.param m1_vgb={mps*m1_vgb_ps + mns*m1_vgb_ns + mpd*m1_vgb_pd + mnd*m1_vgb_nd}
.param m1_vgd={mps*m1_vgd_ps + mns*m1_vgd_ns + mpd*m1_vgd_pd + mnd*m1_vgd_nd}
.param m1_vds={mps*m1_vds_ps + mns*m1_vds_ns + mpd*m1_vds_pd + mnd*m1_vds_nd}
.param m2_vds={mps*m2_vds_ps + mns*m2_vds_ns + mpd*m2_vds_pd + mnd*m2_vds_nd}
.param m2_vgs={mps*m2_vgs_ps + mns*m2_vgs_ns + mpd*m2_vgs_pd + mnd*m2_vgs_nd}
.param m2_vgd={mps*m2_vgd_ps + mns*m2_vgd_ns + mpd*m2_vgd_pd + mnd*m2_vgd_nd}
.param m3_vds={mps*m3_vds_ps + mns*m3_vds_ns + mpd*m3_vds_pd + mnd*m3_vds_nd}
.param m3_vgs={mps*m3_vgs_ps + mns*m3_vgs_ns + mpd*m3_vgs_pd + mnd*m3_vgs_nd}
.param m3_vgd={mps*m3_vgd_ps + mns*m3_vgd_ns + mpd*m3_vgd_pd + mnd*m3_vgd_nd}
.param m4_vds={mps*m4_vds_ps + mns*m4_vds_ns + mpd*m4_vds_pd + mnd*m4_vds_nd}
.param m4_vgs={mps*m4_vgs_ps + mns*m4_vgs_ns + mpd*m4_vgs_pd + mnd*m4_vgs_nd}
.param m4_vgd={mps*m4_vgd_ps + mns*m4_vgd_ns + mpd*m4_vgd_pd + mnd*m4_vgd_nd}
.param vddm={mns*vdd_ns + mpd*vdd_pd + mnd*vdd_nd}
.param h={mps*h_ps + mns*h_ns + mpd*h_pd + mnd*h_nd}
.param abort={mps*abort_ps + mns*abort_ns + mpd*abort_pd + mnd*abort_nd}

* stress shapes: -1 at the slot, +0.5 at the rival
Vf1   f1 0 PWL(0 0 11n 0 15n -1 19n 0 21n 0 25n 0.5 29n 0)
Vf3   f3 0 PWL(0 0 31n 0 35n 0.5 39n 0 41n 0 45n -1 49n 0)
Vf4   f4 0 PWL(0 0 51n 0 55n -1 59n 0 61n 0 65n 0.5 69n 0)
Vf5   f5 0 PWL(0 0 71n 0 75n 0.5 79n 0 81n 0 85n -1 89n 0)
Vf6   f6 0 PWL(0 0 91n 0 95n -1 99n 0 101n 0 105n 0.5 109n 0)
Vf7   f7 0 PWL(0 0 111n 0 115n 0.5 119n 0 121n 0 125n -1 129n 0)
Vf9   f9 0 PWL(0 0 131n 0 135n -1 139n 0 141n 0 145n 0.5 149n 0)
Vf13  f13 0 PWL(0 0 151n 0 155n 0.5 159n 0 161n 0 165n -1 169n 0)
Vf2   f2 0 PWL(0 0 228n 0 230n -1 232n 0 234n 0 236n 0.5 238n 0)
Vf8   f8 0 PWL(0 0 240n 0 242n 0.5 244n 0 246n 0 248n -1 250n 0)
Vf10  f10 0 PWL(0 0 252n 0 254n -1 256n 0 258n 0 260n 0.5 262n 0)
Vf11  f11 0 PWL(0 0 264n 0 266n 0.5 268n 0 270n 0 272n -1 274n 0)
Vf12  f12 0 PWL(0 0 276n 0 278n -1 280n 0 282n 0 284n 0.5 286n 0)
Vf14  f14 0 PWL(0 0 288n 0 290n 0.5 292n 0 294n 0 296n -1 298n 0)
* PS: the ramp across the clamp's turn-off, and the rail's slot
Vramp ramp 0 PWL(0 0 185n 0 190n {rmp*415/600} 220n {rmp*385/600} 225n 0)
Vtri3 tri3 0 PWL(0 0 795n 0 800n 1 805n 0)
Brl   rl 0 V = {vddm}*v(f14) + {mps}*(v(ramp) - {vdd_ps}*v(tri3))

* the chip's nodes
Bg1   xdut.g1 0 V = 0.5*({m1_vgs}*v(f1) + {m1_vgb}*v(f2) + {m1_vgd}*v(f3))
Bs1   xdut.s1 0 V = -0.5*({m1_vgs}*v(f1) + {m1_vds}*v(f4))
Bx    xdut.xcore.x 0 V = 0.5*({m1_vds}*v(f4) - {m1_vgd}*v(f3) - {m2_vds}*v(f5) - {m2_vgs}*v(f6))
Bd2   xdut.d2 0 V = 0.5*({m2_vds}*v(f5) - {m2_vgd}*v(f7))
Bg2   xdut.g2 0 V = 0.5*({m2_vgs}*v(f6) + {m2_vgd}*v(f7))
Bvdd  VDD 0 V = 0.5*({m3_vds}*v(f8) - {m3_vgd}*v(f10) + v(rl))
Bsnk  xdut.isnk 0 V = 0.5*({m4_vds}*v(f11) - {m3_vds}*v(f8) - {m3_vgs}*v(f9) - {m4_vgd}*v(f13))
Bg3   xdut.g3 0 V = 0.5*({m3_vgs}*v(f9) + {m3_vgd}*v(f10))
Bir   IREF 0 V = 0.5*({m4_vgs}*v(f12) + {m4_vgd}*v(f13))
Bvss  VSS 0 V = -0.5*({m1_vgb}*v(f2) + {m4_vds}*v(f11) + {m4_vgs}*v(f12) + v(rl))
Vrf   RFIN 0 0
Vgate gate 0 PWL(0 0 5n {0.95*rmp} 200n {0.95*rmp*405/600} 210n 0)
* the clamp units' source and rail, on the pins' nets here
Vvsc  xdut.xclamp.vsc VSS 0
Vvc   xdut.xclamp.vc VDD 0
Bclg  xdut.xclamp.xunit.g 0 V = v(VSS) + {mps}*v(gate)

* the zap current
Vhs   hs 0 PWL(0 0 5n 1 1005n 0)
Bh    0 hv I = {pol*h}*v(hs)
Lhbm  hv 0 1u

* runaway node (C dv/dt = 1 mA/V^2 v^2) kicked at tkick when abort=1
Vkick kick 0 PWL(0 0 {tkick} 0 {tkick+0.1n} {abort})
Rkick kick run 1k
Crun  run 0 1p
Brun  0 run I = 1m*v(run)*v(run)
