* ==========================================================================
*  tone.inc  2.45 GHz tone, board and load for tone benches
* ==========================================================================
* The PWL envelope gives the tone real edges, since its corners are
* breakpoints. Needs .param ton, ftone and vemf.
Venv  env 0 PWL(0 0 {ton} 0 {ton+2n} 1)
Bs    src0 0 V = {vemf}*v(env)*sin(2*3.141592653589793*{ftone}*(time-{ton}))
* 0 V in the transient, EMF 1 V for the AC gain
Vac   src0 src dc 0 ac 1
Rs    src p1 50
Cdcb  p1 g 10p
XLg   g RFIN coil l={lg_esd} q={qlg}
Cpad  RFIN 0 {cpad}
XDUT  RFIN RFOUT IREF VDD 0 sagrin
Cload RFOUT 0 {cload}
Rload RFOUT 0 50
