* zapin fixture: known waveforms on the nodes zapin's figures read, in
* place of the chip, following the deck's alterparam lines: pol (+1, -1)
* and which rail is grounded (rgs or rgd = 1 mohm) name the mode.
* In each mode, with tri a triangle 0 -> 1 at 5 ns -> 0 at 100 ns, tri2
* one 0 -> 1 at 205 ns -> 0 at 290 ns (inside the 300 ns record of NS, PD
* and ND) and railu 0 -> 1 at 5 ns -> 0 at
* 605 ns, and the mode's own vgs, vgb, rail and h:
*   RFIN    = pol*(vgb + voff)*tri
*   xdut.s1 = RFIN + vgs*(tri - 0.5*tri2)   |RFIN - S1| peaks at vgs
*   VSS     = RFIN + vgb*(tri - 0.5*tri2)   |RFIN - VSS| peaks at vgb
*   VDD     = VSS - rail*(railu - 0.5*tri2) |VDD - VSS| peaks at rail
* so each peak is negative with a positive rival half its size. In PS the
* rail is rps*railu - rail_ps*tri3 (rps = 2/3 rail_ps; tri3 0 -> 1 at
* 800 ns -> 0 at 805 ns), positive first, and the clamp gate (over VSS)
* follows 0.95 of it until 200 ns, then falls to 0 at 210 ns. The current
* in Lhbm is pol*h,
* falling from 5 ns to 0 at 1005 ns. abort_MODE=1 stops that mode's
* transient shortly after tkick.
.param vgs_ps=4.4 vgs_ns=2.9 vgs_pd=3.0 vgs_nd=2.7
.param vgb_ps=4.5 vgb_ns=3.1 vgb_pd=2.8 vgb_nd=2.6
.param rail_ps=6.0 rail_ns=0.5 rail_pd=0.2 rail_nd=2.4
.param h_ps=1.2 h_ns=1.1 h_pd=1.0 h_nd=0.9 voff=0.8
.param abort_ps=0 abort_ns=0 abort_pd=0 abort_nd=0 tkick=100n

.param mps={pol > 0 && rgs < 1 ? 1 : 0} mns={pol < 0 && rgs < 1 ? 1 : 0}
.param mpd={pol > 0 && rgd < 1 ? 1 : 0} mnd={pol < 0 && rgd < 1 ? 1 : 0}
.param vgs={mps*vgs_ps + mns*vgs_ns + mpd*vgs_pd + mnd*vgs_nd}
.param vgb={mps*vgb_ps + mns*vgb_ns + mpd*vgb_pd + mnd*vgb_nd}
.param rail={mps*rail_ps + mns*rail_ns + mpd*rail_pd + mnd*rail_nd}
.param h={mps*h_ps + mns*h_ns + mpd*h_pd + mnd*h_nd}
.param abort={mps*abort_ps + mns*abort_ns + mpd*abort_pd + mnd*abort_nd}
.param rps={2*rail_ps/3}

Vtri  tri 0 PWL(0 0 5n 1 100n 0)
Vtri2 tri2 0 PWL(0 0 200n 0 205n 1 290n 0)
Vrl   railu 0 PWL(0 0 5n 1 605n 0)
Brf   RFIN 0 V = {pol*(vgb + voff)}*v(tri)
Bs1   xdut.s1 0 V = v(RFIN) + {vgs}*(v(tri) - 0.5*v(tri2))
Bvss  VSS 0 V = v(RFIN) + {vgb}*(v(tri) - 0.5*v(tri2))
Vtri3 tri3 0 PWL(0 0 795n 0 800n 1 805n 0)
Bvdd  VDD 0 V = v(VSS) + {mps}*({rps}*v(railu) - {rail_ps}*v(tri3)) - {(1 - mps)*rail}*(v(railu) - 0.5*v(tri2))
Vgate gate 0 PWL(0 0 5n {0.95*rps} 200n {0.95*rps*405/600} 210n 0)
Bclg  xdut.xclamp.g 0 V = v(VSS) + {mps}*v(gate)
Vhs   hs 0 PWL(0 0 5n 1 1005n 0)
Bh    0 hv I = {pol*h}*v(hs)
Lhbm  hv 0 1u

* runaway node (C dv/dt = 1 mA/V^2 v^2) kicked at tkick when abort=1
Vkick kick 0 PWL(0 0 {tkick} 0 {tkick+0.1n} {abort})
Rkick kick run 1k
Crun  run 0 1p
Brun  0 run I = 1m*v(run)*v(run)
