* zap fixture: triangles of known peak (10 ns base) on the nodes that zap's
* figures read, in place of the chip; a node with several triangles is a
* chain of sources. Slots (ns) and the values in them:
*   VDD   a1 at 12, a2 at 150 (the pin's bumps)
*   A  40: G2 -2.0, D2 +0.9          B  60: G2 +1.2
*   C  80: D2 -0.8, X +1.5           D 100: D2 -0.5, ISNK +0.9, G3 -1.2
*   L 120: G1 -0.7, X +1.1           M 170: X -1.0, S1 +0.9
*   E 200: VDD -7.0, ISNK +0.7       J 220: IREF +2.5
*   F 240: VSS +1.0, IREF -2.4, ISNK -0.6, clamp gate +3.2
*   G 260: G1 -1.1, S1 +0.6          H 280: G1 +0.5
*   K 300: clamp gate -4.5
* RFIN is saved by the deck but read by no figure: it stays at 0 V, so a
* figure reading it in place of G1 is off. flip=1 mirrors every slot about
* 200 ns (the pin's bumps too), so each figure's worst moves to the other
* side of its rival. abort=1 makes the transient stop part-way, at about
* 103 ns.
.param a1=6.5 a2=4.0 flip=0 abort=0
.param c1={flip ? 388n : 12n} c2={flip ? 250n : 150n}
.param ca={flip ? 360n : 40n} cb={flip ? 340n : 60n} cc={flip ? 320n : 80n}
.param cd={flip ? 300n : 100n} ce=200n cj={flip ? 180n : 220n}
.param cf={flip ? 160n : 240n} cg={flip ? 140n : 260n} ch={flip ? 120n : 280n}
.param ck={flip ? 100n : 300n} cl={flip ? 280n : 120n} cm={flip ? 230n : 170n}

Vp1   VDD vp2 PWL(0 0 {c1-5n} 0 {c1} {a1} {c1+5n} 0)
Vp2   vp2 vpe PWL(0 0 {c2-5n} 0 {c2} {a2} {c2+5n} 0)
Vvdd  vpe 0 PWL(0 0 {ce-5n} 0 {ce} -7.0 {ce+5n} 0)
Vg1g  xdut.g1 g1h PWL(0 0 {cg-5n} 0 {cg} -1.1 {cg+5n} 0)
Vg1h  g1h g1l PWL(0 0 {ch-5n} 0 {ch} 0.5 {ch+5n} 0)
Vg1l  g1l 0 PWL(0 0 {cl-5n} 0 {cl} -0.7 {cl+5n} 0)
Vs1g  xdut.s1 s1m PWL(0 0 {cg-5n} 0 {cg} 0.6 {cg+5n} 0)
Vs1m  s1m 0 PWL(0 0 {cm-5n} 0 {cm} 0.9 {cm+5n} 0)
Vxc   xdut.xcore.x xl PWL(0 0 {cc-5n} 0 {cc} 1.5 {cc+5n} 0)
Vxl   xl xm PWL(0 0 {cl-5n} 0 {cl} 1.1 {cl+5n} 0)
Vxm   xm 0 PWL(0 0 {cm-5n} 0 {cm} -1.0 {cm+5n} 0)
Vg2a  xdut.g2 g2b PWL(0 0 {ca-5n} 0 {ca} -2.0 {ca+5n} 0)
Vg2b  g2b 0 PWL(0 0 {cb-5n} 0 {cb} 1.2 {cb+5n} 0)
Vd2a  xdut.d2 d2b PWL(0 0 {ca-5n} 0 {ca} 0.9 {ca+5n} 0)
Vd2c  d2b d2d PWL(0 0 {cc-5n} 0 {cc} -0.8 {cc+5n} 0)
Vd2d  d2d 0 PWL(0 0 {cd-5n} 0 {cd} -0.5 {cd+5n} 0)
Vg3   xdut.g3 0 PWL(0 0 {cd-5n} 0 {cd} -1.2 {cd+5n} 0)
Vsnd  xdut.isnk sne PWL(0 0 {cd-5n} 0 {cd} 0.9 {cd+5n} 0)
Vsne  sne snf PWL(0 0 {ce-5n} 0 {ce} 0.7 {ce+5n} 0)
Vsnf  snf 0 PWL(0 0 {cf-5n} 0 {cf} -0.6 {cf+5n} 0)
Virj  IREF irf PWL(0 0 {cj-5n} 0 {cj} 2.5 {cj+5n} 0)
Virf  irf 0 PWL(0 0 {cf-5n} 0 {cf} -2.4 {cf+5n} 0)
* the clamp units' source, on VSS here
Vvsc  xdut.xclamp.vsc VSS 0
Vvss  VSS 0 PWL(0 0 {cf-5n} 0 {cf} 1.0 {cf+5n} 0)
Vrf   RFIN 0 0
Vcgf  xdut.xclamp.xunit.g cgk PWL(0 0 {cf-5n} 0 {cf} 3.2 {cf+5n} 0)
Vcgk  cgk 0 PWL(0 0 {ck-5n} 0 {ck} -4.5 {ck+5n} 0)

* runaway node (C dv/dt = 1 mA/V^2 v^2) kicked at 100 ns when abort=1
Vkick kick 0 PWL(0 0 100n 0 100.1n {abort})
Rkick kick run 1k
Crun  run 0 1p
Brun  0 run I = 1m*v(run)*v(run)
