* func_diff fixture: ideal sources on the nodes that func_diff's
* measurements read, with known waveforms in place of the chip. Times
* follow the deck's tramp, ton and tend; the idle window is the microsecond
* before ton. abort=1 makes the transient stop part-way, at about 12 us.
.param ls_esd=1.5653n
.param rlsf={2*3.141592653589793*2.45e9*ls_esd/qls}
* icp, icn: each core's current at the operating point (mA); kp, kn: its
* ratio at ton to that, ramped across the idle window, so the window's mean
* is (1 + k)/2 of it; at t = 0 a tenth of it
.param icp=5.0 kp=1.1 icn=4.0 kn=0.8
* dgp, dgn: G1's drift over the idle window (V); rn: N's ripple scale
.param dgp=1m dgn=-3m rn=1
* ap, an: each output's tone (V), ph its phase (rad); acp, acn, acph:
* each output's AC value (V, deg), N in antiphase
.param ap=16.76578m an=8.38289m ph=0 acp=1.769615 acn=0.884807 acph=0 abort=0

* Supply: {vdd} after the ramp into 100 ohm, plus a current rising
* 0 -> 2 mA across the idle window (1 mA on average there)
Vsup  vsup 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rsup  vsup 0 100
Iwin  vsup 0 PWL(0 0 {ton-1u} 0 {ton} 2m {tend} 2m)

* The die's VDD starts at 50 mV
Vvdd  VDD 0 PWL(0 50m {tramp} {vdd})

* Each M1's source coil node: the coil's drop for the core's current
Vlsp  xdut.xp.xls.n 0 dc {rlsf*icp*1m} PWL(0 {rlsf*icp*0.1m} {ton-1u} {rlsf*icp*1m} {ton} {rlsf*icp*kp*1m})
Vlsn  xdut.xn.xls.n 0 dc {rlsf*icn*1m} PWL(0 {rlsf*icn*0.1m} {ton-1u} {rlsf*icn*1m} {ton} {rlsf*icn*kn*1m})

* Each follower: M3's two PCells as the buffer names them, each on its own
* source held by an ideal sink, so their drain currents are the sinks' at DC
.lib cornerMOSlv.lib mos_tt
.param isap=1.2m isbp=0.8m isan=1.0m isbn=0.7m
.subckt fixture_buffer VDD IN isa=1m isb=1m
XM3a VDD IN sa 0 sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=0
XM3b VDD IN sb 0 sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=0
Isa  sa 0 {isa}
Isb  sb 0 {isb}
.ends fixture_buffer
.subckt fixture_half VDD IN isa=1m isb=1m
Xbuf VDD IN fixture_buffer isa={isa} isb={isb}
.ends fixture_half
.subckt fixture_chip VDD IN
Xp VDD IN fixture_half isa={isap} isb={isbp}
Xn VDD IN fixture_half isa={isan} isb={isbn}
.ends fixture_chip
Vfd   fd 0 1.2
Vfg   fg 0 1.2
XDUT  fd fg fixture_chip

* IREF pin: 0.50 V, ramping 0.45 -> 0.55 V across the idle window
Viref IREF 0 PWL(0 0.45 {ton-1u} 0.45 {ton} 0.55)

* Each G1 at 0.6 V, drifting by dgp, dgn over the idle window
Vg1p  RFINP 0 PWL(0 0 {tramp} 0.6 {ton-1u} 0.6 {ton} {0.6+dgp})
Vg1n  RFINN 0 PWL(0 0 {tramp} 0.6 {ton-1u} 0.6 {ton} {0.6+dgn})

* Outputs in the idle window: P +0.5 mV at ton - 0.7 us and -0.3 mV at
* ton - 0.3 us (0.8 mV); N +0.6 mV at ton - 0.6 us and -0.5 mV at
* ton - 0.2 us (1.1 mV, times rn). From ton each output's tone, N in
* antiphase; the AC values as acp and acn
Vidp  idp 0 PWL(0 0 {ton-1u} 0 {ton-0.7u} 0.5m {ton-0.5u} 0 {ton-0.3u} -0.3m {ton-0.1u} 0)
Vidn  idn 0 PWL(0 0 {ton-1u} 0 {ton-0.6u} {rn*0.6m} {ton-0.4u} 0 {ton-0.2u} {-rn*0.5m} {ton-0.1u} 0)
Von   on 0 PWL(0 0 {ton} 0 {ton+1p} 1)
Boutp rfop 0 V = v(idp) + {ap}*v(on)*sin(2*3.141592653589793*{ftone}*(time-{ton}) + {ph})
Boutn rfon 0 V = v(idn) - {an}*v(on)*sin(2*3.141592653589793*{ftone}*(time-{ton}) + {ph})
Vacp  RFOUTP rfop dc 0 ac {acp} {acph}
Vacn  RFOUTN rfon dc 0 ac {acn} {acph+180}

* step holder: 4 ps steps while the tone runs, for the detector's integrals
Vtick tick 0 PULSE(0 1 {ton} 4p 4p 4p 12p)
Rtick tick 0 1k

* runaway node (C dv/dt = 1 mA/V^2 v^2) kicked at 12 us when abort=1
Vkick kick 0 PWL(0 0 12u 0 12.001u {abort})
Rkick kick run 1k
Crun  run 0 1p
Brun  0 run I = 1m*v(run)*v(run)
