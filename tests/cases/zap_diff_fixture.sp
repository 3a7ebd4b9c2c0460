* zap_diff fixture: known waveforms on the nodes that zap_diff's figures
* read, in place of the chip.
*
* Each stress a - b has its own shape f (0 V but for -1 at its slot and
* +0.5 at its rival's, 10 ns later), half of it on a and half on b with
* opposite signs: a += v/2*f, b -= v/2*f, with v the stress's value. So
* a - b peaks at -v with a positive rival v/2, and either node alone reads
* v/2; with every value between 3.1 and 6.2 V no figure moves off its own.
*   slot (ns)  stress                     slot (ns)  stress
*    30   M1P vgs  G1P - S1P               200   M1N vgs  G1N - S1N
*    50   M1P vds  XP - S1P                220   M1N vds  XN - S1N
*    70   M1P vgd  G1P - XP                240   M1N vgd  G1N - XN
*    90   M2P vgd  G2P - D2P               260   M2N vgd  G2N - D2N
*   110   M2P vds  D2P - XP                280   M2N vds  D2N - XN
*   130   M3P vgs  G3P - ISNKP             300   M3N vgs  G3N - ISNKN
*   150   M3P vds  VDD - ISNKP             320   M3N vds  VDD - ISNKN
*   170   M4P vds  ISNKP - VSS             340   M4N vds  ISNKN - VSS
*   185   M4 vgs   IREF - VSS
* Every node also carries the pin's bumps, a1 at 12 ns and a2 at 380 ns,
* which the pin's figure reads and no stress sees. The clamp's gate is
* +3.2 V over VSS (the units' source) at 20 ns and -4.5 V at 395 ns, no
* peak. abort=1 makes the transient stop part-way, at about 103 ns.
.param a1=6.5 a2=4.0 abort=0
.param m1_vgs_p=3.10 m1_vgs_n=3.20 m1_vds_p=3.35 m1_vds_n=3.25
.param m1_vgd_p=3.30 m1_vgd_n=3.40 m2_vgd_p=3.55 m2_vgd_n=3.45
.param m2_vds_p=3.50 m2_vds_n=3.60 m3_vgs_p=3.75 m3_vgs_n=3.65
.param m3_vds_p=3.70 m3_vds_n=3.80 m4_vds_p=3.95 m4_vds_n=3.85
.param m4_vgs=4.00

* the pin's bumps, on every node
Vcm   cm 0 PWL(0 0 7n 0 12n {a1} 17n 0 375n 0 380n {a2} 385n 0)

* stress shapes: -1 at the slot, +0.5 at the rival
Vf1p  f1p 0 PWL(0 0 28n 0 30n -1 32n 0 38n 0 40n 0.5 42n 0)
Vf2p  f2p 0 PWL(0 0 48n 0 50n -1 52n 0 58n 0 60n 0.5 62n 0)
Vf3p  f3p 0 PWL(0 0 68n 0 70n -1 72n 0 78n 0 80n 0.5 82n 0)
Vf4p  f4p 0 PWL(0 0 88n 0 90n -1 92n 0 98n 0 100n 0.5 102n 0)
Vf5p  f5p 0 PWL(0 0 108n 0 110n -1 112n 0 118n 0 120n 0.5 122n 0)
Vf6p  f6p 0 PWL(0 0 128n 0 130n -1 132n 0 138n 0 140n 0.5 142n 0)
Vf7p  f7p 0 PWL(0 0 148n 0 150n -1 152n 0 158n 0 160n 0.5 162n 0)
Vf8p  f8p 0 PWL(0 0 168n 0 170n -1 172n 0 178n 0 180n 0.5 182n 0)
Vf9   f9 0 PWL(0 0 183n 0 185n -1 187n 0 191n 0 193n 0.5 195n 0)
Vf1n  f1n 0 PWL(0 0 198n 0 200n -1 202n 0 208n 0 210n 0.5 212n 0)
Vf2n  f2n 0 PWL(0 0 218n 0 220n -1 222n 0 228n 0 230n 0.5 232n 0)
Vf3n  f3n 0 PWL(0 0 238n 0 240n -1 242n 0 248n 0 250n 0.5 252n 0)
Vf4n  f4n 0 PWL(0 0 258n 0 260n -1 262n 0 268n 0 270n 0.5 272n 0)
Vf5n  f5n 0 PWL(0 0 278n 0 280n -1 282n 0 288n 0 290n 0.5 292n 0)
Vf6n  f6n 0 PWL(0 0 298n 0 300n -1 302n 0 308n 0 310n 0.5 312n 0)
Vf7n  f7n 0 PWL(0 0 318n 0 320n -1 322n 0 328n 0 330n 0.5 332n 0)
Vf8n  f8n 0 PWL(0 0 338n 0 340n -1 342n 0 348n 0 350n 0.5 352n 0)

* P half
Bg1p  xdut.g1p 0 V = v(cm) + 0.5*({m1_vgs_p}*v(f1p) + {m1_vgd_p}*v(f3p))
Bs1p  xdut.xp.s1 0 V = v(cm) - 0.5*({m1_vgs_p}*v(f1p) + {m1_vds_p}*v(f2p))
Bxp   xdut.xp.xcore.x 0 V = v(cm) + 0.5*({m1_vds_p}*v(f2p) - {m1_vgd_p}*v(f3p) - {m2_vds_p}*v(f5p))
Bg2p  xdut.xp.g2 0 V = v(cm) + 0.5*{m2_vgd_p}*v(f4p)
Bd2p  xdut.xp.d2 0 V = v(cm) + 0.5*({m2_vds_p}*v(f5p) - {m2_vgd_p}*v(f4p))
Bg3p  xdut.xp.g3 0 V = v(cm) + 0.5*{m3_vgs_p}*v(f6p)
Bsnkp xdut.isnkp 0 V = v(cm) + 0.5*({m4_vds_p}*v(f8p) - {m3_vgs_p}*v(f6p) - {m3_vds_p}*v(f7p))
* N half
Bg1n  xdut.g1n 0 V = v(cm) + 0.5*({m1_vgs_n}*v(f1n) + {m1_vgd_n}*v(f3n))
Bs1n  xdut.xn.s1 0 V = v(cm) - 0.5*({m1_vgs_n}*v(f1n) + {m1_vds_n}*v(f2n))
Bxn   xdut.xn.xcore.x 0 V = v(cm) + 0.5*({m1_vds_n}*v(f2n) - {m1_vgd_n}*v(f3n) - {m2_vds_n}*v(f5n))
Bg2n  xdut.xn.g2 0 V = v(cm) + 0.5*{m2_vgd_n}*v(f4n)
Bd2n  xdut.xn.d2 0 V = v(cm) + 0.5*({m2_vds_n}*v(f5n) - {m2_vgd_n}*v(f4n))
Bg3n  xdut.xn.g3 0 V = v(cm) + 0.5*{m3_vgs_n}*v(f6n)
Bsnkn xdut.isnkn 0 V = v(cm) + 0.5*({m4_vds_n}*v(f8n) - {m3_vgs_n}*v(f6n) - {m3_vds_n}*v(f7n))
* shared nodes
Bvdd  VDD 0 V = v(cm) + 0.5*({m3_vds_p}*v(f7p) + {m3_vds_n}*v(f7n))
Bvss  VSS 0 V = v(cm) - 0.5*({m4_vds_p}*v(f8p) + {m4_vds_n}*v(f8n) + {m4_vgs}*v(f9))
Bir   IREF 0 V = v(cm) + 0.5*{m4_vgs}*v(f9)

* the clamp units' source, on VSS here, and the clamp's gate
Vvsc  xdut.xclamp.vsc VSS 0
Vcg   cg 0 PWL(0 0 18n 0 20n 3.2 22n 0 393n 0 395n -4.5 397n 0)
Bclg  xdut.xclamp.xunit.g 0 V = v(VSS) + v(cg)

* runaway node (C dv/dt = 1 mA/V^2 v^2) kicked at 100 ns when abort=1
Vkick kick 0 PWL(0 0 100n 0 100.1n {abort})
Rkick kick run 1k
Crun  run 0 1p
Brun  0 run I = 1m*v(run)*v(run)
