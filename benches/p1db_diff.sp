Sagrin p1db_diff: the differential chip's input 1 dB compression point
* ==========================================================================
*  p1db_diff.sp  Differential input 1 dB compression point
* ==========================================================================
* As p1db.sp on the single-ended chip, in total available power of the
* 100 ohm differential source. Past -40 dBm the steps are the single-ended
* bench's plus 3 dB, the same power a side, so identical halves take the
* same transients and read 3 dB above it. Each step is a fresh 24 ns
* transient at a 5 ps maximum step.
.include ../cells/sagrin_diff.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8
.param ftone=2.45e9 ptone_dbm=-40 ton=1n tend={ton+24n}
.param vemf={sqrt(8*100*1e-3*10**(ptone_dbm/10))}
.csparam vemf={vemf} tend={tend} ftone={ftone}

* --------------------------------------------------------------------------
*  Supply, tone and detector
* --------------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2
* the second VDD pad's bond wire
Lbond2 vsup vb2 1n
Rbond2 vb2 VDD 0.2
Iref  vsup IREF {iref}
* func_diff's guess: without it each step's operating point needs gmin
* stepping and takes a third longer
.nodeset v(xdut.g1p)=0.6 v(xdut.g1n)=0.6 v(xdut.isnkp)=0.6 v(xdut.isnkn)=0.6
.include tone_diff.inc
.include fundamental_diff.inc

.control
* --------------------------------------------------------------------------
*  Power steps, -40 dBm first for the small-signal gain
* --------------------------------------------------------------------------
save qi qq
set first = 1
set gss = 0
set found = 0
set prevp = 0
set prevg = 0
echo "dbm gain_db" > p1db_gain.txt
foreach p -40 -27 -23 -21 -19 -17 -15 -13 -11 -9 -7 -5 -3
  if $found = 0
    alterparam ptone_dbm = $p
    reset
    tran 5p $&tend 0 5p
    * a transient that stopped short has no gain, so the sweep ends
    let treached = vecmax(time)
    if treached lt 0.9999*tend
      echo "p1db: the transient at $p dBm stopped at $&treached s; no figure"
      set found = 2
    end
  end
  if $found = 0
    * fundamental over the last 24 cycles
    let tw0 = tend - 24/ftone
    meas tran qi_int integ v(qi) from=$&tw0 to=$&tend
    meas tran qq_int integ v(qq) from=$&tw0 to=$&tend
    let g = 20*log10(2*sqrt(qi_int^2 + qq_int^2)/(24/ftone)/(vemf/2))
    echo "gain at $p dBm = $&g"
    echo "$p $&g" >> p1db_gain.txt
    if $first = 1
      set gss = "$&g"
      set first = 0
    end
    * interpolated between the two steps that bracket a 1 dB drop
    let drop = $gss - g
    if drop ge 1
      let ip1db_dbm = $prevp + ($p - $prevp)*($prevg - ($gss - 1))/($prevg - g)
      print ip1db_dbm
      set found = 1
    end
    set prevp = $p
    set prevg = "$&g"
  end
end
.endc
.end
