* ==========================================================================
*  tone_diff.inc  Differential 2.45 GHz tone, board and loads
* ==========================================================================
* An ideal bench balun: the differential EMF split +1/2 and -1/2 onto the
* two sides, each side the single-ended board (50 ohm, C_DCB, L_G, C_PAD).
* Needs .param ton, ftone and vemf, the differential EMF.
Venv  env 0 PWL(0 0 {ton} 0 {ton+2n} 1)
Bsp   srcp0 0 V = {vemf/2}*v(env)*sin(2*3.141592653589793*{ftone}*(time-{ton}))
Bsn   srcn0 0 V = {-vemf/2}*v(env)*sin(2*3.141592653589793*{ftone}*(time-{ton}))
* 0 V in the transient, differential EMF 1 V for the AC gain
Vacp  srcp0 srcp dc 0 ac 0.5
Vacn  srcn0 srcn dc 0 ac 0.5 180

* P side
Rsp   srcp p1p 50
Cdcbp p1p gp 10p
XLgp  gp RFINP coil l={lg_esd} q={qlg}
Cpadp RFINP 0 {cpad}

* N side
Rsn   srcn p1n 50
Cdcbn p1n gn 10p
XLgn  gn RFINN coil l={lg_esd} q={qlg}
Cpadn RFINN 0 {cpad}

XDUT  RFINP RFINN RFOUTP RFOUTN IREF VDD 0 sagrin_diff

* each output the mixer's input, 50 ohm beside its capacitance
Cloadp RFOUTP 0 {cload}
Rloadp RFOUTP 0 50
Cloadn RFOUTN 0 {cload}
Rloadn RFOUTN 0 50
