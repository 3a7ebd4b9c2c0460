Sagrin p1db: input 1 dB compression point at 2.45 GHz
* Supply at {vdd} through the bond wire from the operating point; the tone
* (see tone.inc) is stepped in available power by alterparam, each step a
* fresh 24 ns transient at a 5 ps maximum step (gear integration reads the
* gain low at coarser steps; 0.05 dB under a 1 ps run at 5 ps): 2 ns ramp, then the fundamental at RFOUT over the
* last 24 cycles. The first step (-40 dBm) is the small-signal gain; the
* input 1 dB compression point is interpolated between the two steps that
* bracket a 1 dB drop. No bracket, or a step whose transient stopped short,
* and no figure is printed (the row then fails).
.include ../cells/sagrin.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8
.param ftone=2.45e9 ptone_dbm=-40 ton=1n tend={ton+24n}
.param vemf={sqrt(8*50*1e-3*10**(ptone_dbm/10))}
.csparam vemf={vemf} tend={tend} ftone={ftone}

Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2
Iref  vsup IREF {iref}
.include tone.inc
.include fundamental.inc

.control
save qi qq
set first = 1
set gss = 0
set found = 0
set prevp = 0
set prevg = 0
foreach p -40 -30 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6
  if $found = 0
    alterparam ptone_dbm = $p
    reset
    tran 5p $&tend 0 5p
    * a transient that stopped short has no gain: stop the sweep, print nothing
    let treached = vecmax(time)
    if treached lt 0.9999*tend
      echo "p1db: the transient at $p dBm stopped at $&treached s; no figure"
      set found = 2
    end
  end
  if $found = 0
    let tw0 = tend - 24/ftone
    meas tran qi_int integ v(qi) from=$&tw0 to=$&tend
    meas tran qq_int integ v(qq) from=$&tw0 to=$&tend
    let g = 20*log10(2*sqrt(qi_int^2 + qq_int^2)/(24/ftone)/(vemf/2))
    echo "gain at $p dBm = $&g"
    if $first = 1
      set gss = "$&g"
      set first = 0
    end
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
