* func fixture: ideal sources on the nodes that func's measurements read,
* with known waveforms in place of the chip. Times follow the deck's
* tramp, ton and tend; the idle window is the microsecond before ton.
* abort=1 makes the transient stop part-way, at about 12 us.
.param ls_esd=1.5653n
* ph: the output tone's phase (rad); acmag, acph: RFOUT's AC value (V, deg)
.param ph=0 acmag=2.654422 acph=0 abort=0

* Supply: {vdd} after the ramp into 100 ohm, plus a current rising
* 0 -> 2 mA across the idle window (1 mA on average there)
Vsup  vsup 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Rsup  vsup 0 100
Iwin  vsup 0 PWL(0 0 {ton-1u} 0 {ton} 2m {tend} 2m)

* The die's VDD starts at 50 mV
Vvdd  VDD 0 PWL(0 50m {tramp} {vdd})

* M1's source coil node: the coil's drop for 5.0 mA at the operating point
* (dc), 0.5 mA at t = 0, then 5.0 -> 5.5 mA across the idle window
Vls   xdut.xls.n 0 dc 12.04796m PWL(0 1.204796m {ton-1u} 12.04796m {ton} 13.25276m)

* The follower: M3's two PCells as the buffer names them, each on its own
* source held by an ideal sink (isa, isb), so their drain currents are the
* sinks' at DC
.lib cornerMOSlv.lib mos_tt
.param isa=1.2m isb=0.8m
.subckt fixture_buffer VDD IN
XM3a VDD IN sa 0 sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=0
XM3b VDD IN sb 0 sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=0
Isa  sa 0 {isa}
Isb  sb 0 {isb}
.ends fixture_buffer
.subckt fixture_chip VDD IN
Xbuf VDD IN fixture_buffer
.ends fixture_chip
Vfd   fd 0 1.2
Vfg   fg 0 1.2
XDUT  fd fg fixture_chip

* IREF pin: 0.50 V, ramping 0.45 -> 0.55 V across the idle window
Viref IREF 0 PWL(0 0.45 {ton-1u} 0.45 {ton} 0.55)

* G1: 0.6 V, drifting up 1 mV over the idle window
Vg1   RFIN 0 PWL(0 0 {tramp} 0.6 {ton-1u} 0.6 {ton} 0.601)

* RFOUT (AC-coupled on the chip, so on 0 V): in the idle window +0.5 mV
* at ton - 0.7 us and -0.3 mV at ton - 0.3 us, then from ton a 17.7828 mV
* tone; its AC value is acmag at acph
Vidle idle 0 PWL(0 0 {ton-1u} 0 {ton-0.7u} 0.5m {ton-0.5u} 0 {ton-0.3u} -0.3m {ton-0.1u} 0)
Von   on 0 PWL(0 0 {ton} 0 {ton+1p} 1)
Bout  rfo 0 V = v(idle) + 17.7828m*v(on)*sin(2*3.141592653589793*{ftone}*(time-{ton}) + {ph})
Vac   RFOUT rfo dc 0 ac {acmag} {acph}

* step holder: 4 ps steps while the tone runs, for the detector's integrals
Vtick tick 0 PULSE(0 1 {ton} 4p 4p 4p 12p)
Rtick tick 0 1k

* runaway node (C dv/dt = 1 mA/V^2 v^2) kicked at 12 us when abort=1
Vkick kick 0 PWL(0 0 12u 0 12.001u {abort})
Rkick kick run 1k
Crun  run 0 1p
Brun  0 run I = 1m*v(run)*v(run)
