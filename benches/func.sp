Sagrin func: the whole chip from power-up, then a 2.45 GHz tone
* VDD ramps from 0 V to {vdd} in 10 us through the 1 nH, 0.2 ohm bond wire,
* and the board reference ramps with it. The chip then idles 5 us: more than
* 8 R_B C_DCB (R_B ~ 33 kohm at tt, up to ~ 52 kohm with wcs passives at
* -40 C, 4.2 us with the 10 pF board DC block) so G1 has settled. Idle
* power and currents come from this transient (1 us window before the tone). The tone: 2.45 GHz, -40 dBm
* available from 50 ohm, envelope ramped over 2 ns; gain is read from the
* fundamental at RFOUT over the last 24 cycles.
.include ../cells/sagrin.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8
.param tramp=10u tidle=5u ftone=2.45e9 ptone_dbm=-40
.param ton={tramp+tidle} tend={ton+20n}
* source EMF amplitude for the available power into 50 ohm: P = V^2/(8 R)
.param vemf={sqrt(8*50*1e-3*10**(ptone_dbm/10))}
.csparam vemf={vemf} ton={ton} tend={tend} ftone={ftone} vddv={vdd} irefv={iref}
.csparam rls={2*3.141592653589793*2.45e9*ls_esd/qls}

Vsup  vsup 0 dc {vdd} PWL(0 0 {tramp} {vdd})
Lbond vsup vb 1n
Rbond vb VDD 0.2
Iref  vsup IREF dc {iref} PWL(0 0 {tramp} {iref})

* Starting guess for the operating point at full supply: without it, ngspice
* can settle on a false solution with G1 and ISNK above the rail (seen at
* ff, -40 C, bcs passives: G1 6.8 V, 37 mA in M1); released once solved.
.nodeset v(xdut.g1)=0.6 v(xdut.isnk)=0.6

.include tone.inc
.include fundamental.inc
* Step holder for the 14 us transient: the corners of this pulse train are
* breakpoints every 4 ps while the tone runs (a 5 ps maximum step over the
* whole run would take hours). Gear integration damps the 2.45 GHz
* resonances at coarse steps: the gain read 0.7 dB low at 20 to 50 ps steps;
* at 4 ps it reads 0.08 dB under a 1 ps run.
Vtick tick 0 PULSE(0 1 {ton} 4p 4p 4p 12p)
Rtick tick 0 1k

.control
save vsup#branch VDD RFIN RFOUT qi qq xdut.xls.n
* operating point at full supply (the sources' dc values), for the idle
* transient to be held against; the transient starts from 0 V (PWL at t = 0)
op
let icore_op_ma = 1e3*v(xdut.xls.n)/rls
set icore_op = "$&icore_op_ma"
tran 20p $&tend 0 20n
let t1 = ton - 1u
* start-up shown from an unpowered chip: VDD at t = 0, and M1's current then
meas tran vdd_start_v find v(VDD) at=0
meas tran vnl_start find v(xdut.xls.n) at=0
let icore_start_ma = 1e3*vnl_start/rls
meas tran isup_avg avg i(vsup) from=$&t1 to=$&ton
meas tran vnl_avg avg v(xdut.xls.n) from=$&t1 to=$&ton
let power_mw = -1e3*vddv*isup_avg
let icore_ma = 1e3*vnl_avg/rls
let iref_ma = 1e3*irefv
let ifol_ma = -1e3*isup_avg - icore_ma - iref_ma
let icore_op_ma = $icore_op
let icore_vs_op_pct = 100*(icore_ma - icore_op_ma)/icore_op_ma
meas tran g1_a find v(RFIN) at=$&t1
meas tran g1_b find v(RFIN) at=$&ton
let g1_drift_mv = 1e3*(g1_b - g1_a)
let tw = 24/ftone
let tw0 = tend - tw
meas tran qi_int integ v(qi) from=$&tw0 to=$&tend
meas tran qq_int integ v(qq) from=$&tw0 to=$&tend
let vout_amp = 2*sqrt(qi_int^2 + qq_int^2)/tw
let gain_db = 20*log10(vout_amp/(vemf/2))
* quiet before the tone: RFOUT's swing in the last idle microsecond
meas tran rfout_min min v(RFOUT) from=$&t1 to=$&ton
meas tran rfout_max max v(RFOUT) from=$&t1 to=$&ton
let idle_rfout_pp_mv = 1e3*(rfout_max - rfout_min)
print vdd_start_v icore_start_ma gain_db power_mw icore_ma ifol_ma iref_ma icore_op_ma icore_vs_op_pct g1_drift_mv idle_rfout_pp_mv
set gain_tran = "$&gain_db"
* small-signal gain at the full-supply operating point (AC EMF 1 V)
ac lin 1 $&ftone $&ftone
let gain_ac_db = db(v(RFOUT)/0.5)
let gain_vs_ac_db = $gain_tran - gain_ac_db
print gain_ac_db gain_vs_ac_db
.endc
.end
