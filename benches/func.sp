Sagrin func: the whole chip from power-up, then a 2.45 GHz tone
* ==========================================================================
*  func.sp  Power-up, idle currents, then a 2.45 GHz tone
* ==========================================================================
* The chip idles 5 us after the 10 us ramp, more than 8 R_B C_DCB at the
* slowest corner, so G1 has settled before the tone.
.include ../cells/sagrin.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8
.param tramp=10u tidle=5u ftone=2.45e9 ptone_dbm=-40
.param ton={tramp+tidle} tend={ton+20n}
* source EMF for the available power into 50 ohm, P = V^2/(8 R)
.param vemf={sqrt(8*50*1e-3*10**(ptone_dbm/10))}
.csparam vemf={vemf} ton={ton} tend={tend} ftone={ftone} vddv={vdd}
.csparam rls={2*3.141592653589793*2.45e9*ls_esd/qls}
* specification's core and follower currents, mA
.csparam icore_spec_ma=4.0 ifol_spec_ma=2.0

* --------------------------------------------------------------------------
*  Supply and reference ramps
* --------------------------------------------------------------------------
Vsup  vsup 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Lbond vsup vb 1n
Rbond vb VDD 0.2
Iref  vsup IREF dc {iref} PWL(0 0 {tramp} {iref})

* Without this guess ngspice can settle on a false operating point with G1
* and ISNK above the rail (seen at ff, -40 C, bcs passives).
.nodeset v(xdut.g1)=0.6 v(xdut.isnk)=0.6

* --------------------------------------------------------------------------
*  Tone, detector and step holder
* --------------------------------------------------------------------------
.include tone.inc
.include fundamental.inc
* The pulse corners hold the step to 4 ps while the tone runs, since gear
* integration reads the gain 0.7 dB low at 20 to 50 ps steps.
Vtick tick 0 PULSE(0 1 {ton} 4p 4p 4p 12p)
Rtick tick 0 1k

.control
* M3's two PCells on the buffer's schematic: the follower's own drain current
save vsup#branch VDD IREF RFIN RFOUT qi qq xdut.xls.n
save @n.xdut.xbuf.xm3a.nsg13_lv_nmos[ids] @n.xdut.xbuf.xm3b.nsg13_lv_nmos[ids]

* --------------------------------------------------------------------------
*  Operating point at full supply
* --------------------------------------------------------------------------
op
let icore_op_ma = 1e3*v(xdut.xls.n)/rls
set icore_op = "$&icore_op_ma"

* --------------------------------------------------------------------------
*  Power-up from 0 V and idle
* --------------------------------------------------------------------------
tran 20p $&tend 0 20n
* A transient that stopped short has no idle window or tone, so no figure
set tran_ok = 0
let treached = vecmax(time)
if treached ge 0.9999*tend
  set tran_ok = 1
  let t1 = ton - 1u
  * start-up from an unpowered chip
  meas tran vdd_start_v find v(VDD) at=0
  meas tran vnl_start find v(xdut.xls.n) at=0
  let icore_start_ma = 1e3*vnl_start/rls
  * idle currents over the last microsecond
  meas tran isup_avg avg i(vsup) from=$&t1 to=$&ton
  meas tran vnl_avg avg v(xdut.xls.n) from=$&t1 to=$&ton
  let ids_m3 = 1e3*(@n.xdut.xbuf.xm3a.nsg13_lv_nmos[ids] + @n.xdut.xbuf.xm3b.nsg13_lv_nmos[ids])
  meas tran ids_m3_avg avg ids_m3 from=$&t1 to=$&ton
  meas tran viref_avg avg v(IREF) from=$&t1 to=$&ton
  let ifol_ma = ids_m3_avg
  let iref_pin_v = viref_avg
  let power_mw = -1e3*vddv*isup_avg
  let icore_ma = 1e3*vnl_avg/rls
  * what the supply carries beside the core and the follower: the mirror
  let isup_rest_ma = -1e3*isup_avg - icore_ma - ifol_ma
  * against the specification's
  let icore_error_pct = 100*(icore_ma - icore_spec_ma)/icore_spec_ma
  let ifol_error_pct = 100*(ifol_ma - ifol_spec_ma)/ifol_spec_ma
  let icore_op_ma = $icore_op
  let icore_vs_op_pct = 100*(icore_ma - icore_op_ma)/icore_op_ma
  meas tran g1_a find v(RFIN) at=$&t1
  meas tran g1_b find v(RFIN) at=$&ton
  let g1_drift_mv = 1e3*(g1_b - g1_a)

  * --------------------------------------------------------------------------
  *  Tone gain over the last 24 cycles
  * --------------------------------------------------------------------------
  let tw = 24/ftone
  let tw0 = tend - tw
  meas tran qi_int integ v(qi) from=$&tw0 to=$&tend
  meas tran qq_int integ v(qq) from=$&tw0 to=$&tend
  let vout_amp = 2*sqrt(qi_int^2 + qq_int^2)/tw
  let gain_db = 20*log10(vout_amp/(vemf/2))
  * RFOUT quiet before the tone
  meas tran rfout_min min v(RFOUT) from=$&t1 to=$&ton
  meas tran rfout_max max v(RFOUT) from=$&t1 to=$&ton
  let idle_rfout_pp_mv = 1e3*(rfout_max - rfout_min)
  print vdd_start_v icore_start_ma gain_db power_mw icore_ma ifol_ma isup_rest_ma iref_pin_v icore_error_pct ifol_error_pct icore_op_ma icore_vs_op_pct g1_drift_mv idle_rfout_pp_mv
  set gain_tran = "$&gain_db"
else
  echo "func: the transient stopped at $&treached s; no figure"
end

* --------------------------------------------------------------------------
*  Small-signal gain, AC EMF 1 V
* --------------------------------------------------------------------------
ac lin 1 $&ftone $&ftone
let gain_ac_db = db(v(RFOUT)/0.5)
print gain_ac_db
if $tran_ok = 1
  let gain_vs_ac_db = $gain_tran - gain_ac_db
  print gain_vs_ac_db
end
.endc
.end
