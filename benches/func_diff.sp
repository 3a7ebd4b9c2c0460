Sagrin func_diff: the differential chip from power-up, then a 2.45 GHz tone
* ==========================================================================
*  func_diff.sp  Differential chip: power-up, idle currents, tone
* ==========================================================================
* As func.sp on the single-ended chip. The tone is the total available
* power of the 100 ohm differential source, and the gain |vP - vN| over
* half the differential EMF, so identical halves read the single-ended
* gain and a dead half 6 dB less.
.include ../cells/sagrin_diff.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8
.param tramp=10u tidle=5u ftone=2.45e9 ptone_dbm=-40
.param ton={tramp+tidle} tend={ton+20n}
* differential EMF for the available power into 100 ohm, P = V^2/(8 R)
.param vemf={sqrt(8*100*1e-3*10**(ptone_dbm/10))}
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
* the second VDD pad's bond wire
Lbond2 vsup vb2 1n
Rbond2 vb2 VDD 0.2
Iref  vsup IREF dc {iref} PWL(0 0 {tramp} {iref})

* Without this guess ngspice can settle on a false operating point with G1
* and ISNK above the rail (seen on the single-ended chip at ff, -40 C).
.nodeset v(xdut.g1p)=0.6 v(xdut.g1n)=0.6 v(xdut.isnkp)=0.6 v(xdut.isnkn)=0.6

* --------------------------------------------------------------------------
*  Tone, detector and step holder
* --------------------------------------------------------------------------
.include tone_diff.inc
.include fundamental_diff.inc
* The pulse corners hold the step to 4 ps while the tone runs, since gear
* integration reads the gain 0.7 dB low at 20 to 50 ps steps.
Vtick tick 0 PULSE(0 1 {ton} 4p 4p 4p 12p)
Rtick tick 0 1k

.control
* each M3's two PCells on the buffer's schematic: the followers' own
* drain currents
save vsup#branch VDD IREF RFINP RFINN RFOUTP RFOUTN qi qq xdut.xp.xls.n xdut.xn.xls.n
save @n.xdut.xp.xbuf.xm3a.nsg13_lv_nmos[ids] @n.xdut.xp.xbuf.xm3b.nsg13_lv_nmos[ids]
save @n.xdut.xn.xbuf.xm3a.nsg13_lv_nmos[ids] @n.xdut.xn.xbuf.xm3b.nsg13_lv_nmos[ids]

* --------------------------------------------------------------------------
*  Operating point at full supply
* --------------------------------------------------------------------------
op
let icore_op_p_ma = 1e3*v(xdut.xp.xls.n)/rls
let icore_op_n_ma = 1e3*v(xdut.xn.xls.n)/rls
set icore_op_p = "$&icore_op_p_ma"
set icore_op_n = "$&icore_op_n_ma"

* --------------------------------------------------------------------------
*  Power-up from 0 V, idle, then the tone
* --------------------------------------------------------------------------
tran 20p $&tend 0 20n
* a transient that stopped short gives no figure: its windows and
* integrals would read what it left
let treached = vecmax(time)
if treached ge 0.9999*tend
  let t1 = ton - 1u
  * start-up from an unpowered chip
  meas tran vdd_start_v find v(VDD) at=0
  meas tran vnlp_start find v(xdut.xp.xls.n) at=0
  meas tran vnln_start find v(xdut.xn.xls.n) at=0
  let icore_start_p_ma = 1e3*vnlp_start/rls
  let icore_start_n_ma = 1e3*vnln_start/rls
  * idle currents over the last microsecond
  meas tran isup_avg avg i(vsup) from=$&t1 to=$&ton
  meas tran vnlp_avg avg v(xdut.xp.xls.n) from=$&t1 to=$&ton
  meas tran vnln_avg avg v(xdut.xn.xls.n) from=$&t1 to=$&ton
  let ids_m3p = 1e3*(@n.xdut.xp.xbuf.xm3a.nsg13_lv_nmos[ids] + @n.xdut.xp.xbuf.xm3b.nsg13_lv_nmos[ids])
  let ids_m3n = 1e3*(@n.xdut.xn.xbuf.xm3a.nsg13_lv_nmos[ids] + @n.xdut.xn.xbuf.xm3b.nsg13_lv_nmos[ids])
  meas tran ids_m3p_avg avg ids_m3p from=$&t1 to=$&ton
  meas tran ids_m3n_avg avg ids_m3n from=$&t1 to=$&ton
  meas tran viref_avg avg v(IREF) from=$&t1 to=$&ton
  let iref_pin_v = viref_avg
  let power_mw = -1e3*vddv*isup_avg
  let icore_p_ma = 1e3*vnlp_avg/rls
  let icore_n_ma = 1e3*vnln_avg/rls
  let ifol_p_ma = ids_m3p_avg
  let ifol_n_ma = ids_m3n_avg
  * what the supply carries beside the cores and the followers: the mirror
  let isup_rest_ma = -1e3*isup_avg - icore_p_ma - icore_n_ma - ifol_p_ma - ifol_n_ma
  * against the specification's, each half
  let icore_p_error_pct = 100*(icore_p_ma - icore_spec_ma)/icore_spec_ma
  let icore_n_error_pct = 100*(icore_n_ma - icore_spec_ma)/icore_spec_ma
  let ifol_p_error_pct = 100*(ifol_p_ma - ifol_spec_ma)/ifol_spec_ma
  let ifol_n_error_pct = 100*(ifol_n_ma - ifol_spec_ma)/ifol_spec_ma
  * The worse half is the one with the larger error in magnitude, with its
  * sign; the flag is 1 for P, 0 for N, and undefined if either half is.
  let core_p_worse = abs(icore_p_error_pct) ge abs(icore_n_error_pct)
  let icore_ma = core_p_worse*icore_p_ma + (1 - core_p_worse)*icore_n_ma
  let icore_error_pct = core_p_worse*icore_p_error_pct + (1 - core_p_worse)*icore_n_error_pct
  let fol_p_worse = abs(ifol_p_error_pct) ge abs(ifol_n_error_pct)
  let ifol_ma = fol_p_worse*ifol_p_ma + (1 - fol_p_worse)*ifol_n_ma
  let ifol_error_pct = fol_p_worse*ifol_p_error_pct + (1 - fol_p_worse)*ifol_n_error_pct
  * idle against the operating point, each half and the larger
  let icore_op_p_ma = $icore_op_p
  let icore_op_n_ma = $icore_op_n
  let icore_vs_op_p_pct = 100*(icore_p_ma - icore_op_p_ma)/icore_op_p_ma
  let icore_vs_op_n_pct = 100*(icore_n_ma - icore_op_n_ma)/icore_op_n_ma
  let op_p_worse = abs(icore_vs_op_p_pct) ge abs(icore_vs_op_n_pct)
  let icore_vs_op_pct = op_p_worse*icore_vs_op_p_pct + (1 - op_p_worse)*icore_vs_op_n_pct
  * G1 drift over the idle window, each side and the larger
  meas tran g1p_a find v(RFINP) at=$&t1
  meas tran g1p_b find v(RFINP) at=$&ton
  meas tran g1n_a find v(RFINN) at=$&t1
  meas tran g1n_b find v(RFINN) at=$&ton
  let g1p_drift_mv = 1e3*(g1p_b - g1p_a)
  let g1n_drift_mv = 1e3*(g1n_b - g1n_a)
  let g1_p_worse = abs(g1p_drift_mv) ge abs(g1n_drift_mv)
  let g1_drift_mv = g1_p_worse*g1p_drift_mv + (1 - g1_p_worse)*g1n_drift_mv

  * tone gain over the last 24 cycles
  let tw = 24/ftone
  let tw0 = tend - tw
  meas tran qi_int integ v(qi) from=$&tw0 to=$&tend
  meas tran qq_int integ v(qq) from=$&tw0 to=$&tend
  let vout_amp = 2*sqrt(qi_int^2 + qq_int^2)/tw
  let gain_db = 20*log10(vout_amp/(vemf/2))
  * each output quiet before the tone, and the larger
  meas tran rfoutp_min min v(RFOUTP) from=$&t1 to=$&ton
  meas tran rfoutp_max max v(RFOUTP) from=$&t1 to=$&ton
  meas tran rfoutn_min min v(RFOUTN) from=$&t1 to=$&ton
  meas tran rfoutn_max max v(RFOUTN) from=$&t1 to=$&ton
  let idle_rfoutp_pp_mv = 1e3*(rfoutp_max - rfoutp_min)
  let idle_rfoutn_pp_mv = 1e3*(rfoutn_max - rfoutn_min)
  let rfout_p_worse = idle_rfoutp_pp_mv ge idle_rfoutn_pp_mv
  let idle_rfout_pp_mv = rfout_p_worse*idle_rfoutp_pp_mv + (1 - rfout_p_worse)*idle_rfoutn_pp_mv
  print vdd_start_v power_mw iref_pin_v
  print icore_start_p_ma icore_start_n_ma
  print icore_p_ma icore_n_ma icore_p_error_pct icore_n_error_pct icore_ma icore_error_pct
  print ifol_p_ma ifol_n_ma ifol_p_error_pct ifol_n_error_pct ifol_ma ifol_error_pct
  print isup_rest_ma
  print icore_op_p_ma icore_op_n_ma icore_vs_op_p_pct icore_vs_op_n_pct icore_vs_op_pct
  print g1p_drift_mv g1n_drift_mv g1_drift_mv
  print idle_rfoutp_pp_mv idle_rfoutn_pp_mv idle_rfout_pp_mv
  print gain_db
  set gain_tran = "$&gain_db"

  * small-signal gain, differential AC EMF 1 V
  ac lin 1 $&ftone $&ftone
  let gain_ac_db = db((v(RFOUTP) - v(RFOUTN))/0.5)
  let gain_vs_ac_db = $gain_tran - gain_ac_db
  print gain_ac_db gain_vs_ac_db
else
  echo "func_diff: the transient stopped at $&treached s; no figure"
end
.endc
.end
