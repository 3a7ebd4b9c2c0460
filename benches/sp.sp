Sagrin sp: S-parameters 0.1 to 10 GHz, Rollett K and mu, supply impedance
* ==========================================================================
*  sp.sp  S-parameters, stability and supply impedance
* ==========================================================================
.include ../cells/sagrin.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8

* --------------------------------------------------------------------------
*  Supply through the bond wire
* --------------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2
Iref  vsup IREF {iref}

* --------------------------------------------------------------------------
*  Board, pad and ports
* --------------------------------------------------------------------------
Vp1   p1 0 dc 0 ac 1 portnum 1 z0 50
Cdcb  p1 g 10p
XLg   g RFIN coil l={lg_esd} q={qlg}
Cpad  RFIN 0 {cpad}
XDUT  RFIN RFOUT IREF VDD 0 sagrin
Cload RFOUT 0 {cload}
Vp2   RFOUT 0 dc 0 ac 0 portnum 2 z0 50
* supply impedance probe, off in .sp
Izv   0 VDD dc 0 ac 0

.control
* --------------------------------------------------------------------------
*  S11 over the band, S21 at 2.45 GHz (point 5)
* --------------------------------------------------------------------------
sp lin 11 2.40e9 2.50e9
let s11db = db(S_1_1)
let s11_max_db = vecmax(s11db)
let s21_db = db(S_2_1[5])
let s11_db = db(S_1_1[5])
* S21's least over the band: a detuned drain tank shows here first
let s21_min_db = vecmin(db(S_2_1))
print s11_max_db s21_db s11_db s21_min_db

* curves for the datasheet
sp lin 81 1.5e9 3.5e9
let s11_curve_db = db(S_1_1)
let s21_curve_db = db(S_2_1)
set wr_singlescale
set wr_vecnames
wrdata sp_curves.txt s11_curve_db s21_curve_db

* --------------------------------------------------------------------------
*  Stability, 0.1 to 10 GHz
* --------------------------------------------------------------------------
sp dec 40 0.1e9 10e9
let dlt = S_1_1*S_2_2 - S_1_2*S_2_1
let k = (1 - mag(S_1_1)^2 - mag(S_2_2)^2 + mag(dlt)^2)/(2*mag(S_1_2*S_2_1))
let s11c = real(S_1_1) - j(imag(S_1_1))
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - dlt*s11c) + mag(S_1_2*S_2_1))
let kmin = vecmin(k)
let mu_min = vecmin(mu)
print kmin mu_min

* --------------------------------------------------------------------------
*  S21 with the bond wire shorted
* --------------------------------------------------------------------------
* The tank's RF ground must not depend on the bond wire. The figure is
* printed only if the wire was really shorted.
alter lbond 1e-15
sp lin 1 2.45e9 2.45e9
let s21_nobond_db = db(S_2_1)
let lb_short = @lbond[inductance]
if lb_short lt 1e-12
  print s21_nobond_db
end
alter lbond 1e-9

* --------------------------------------------------------------------------
*  |Z(VDD)| behind the bond wire, ports terminated
* --------------------------------------------------------------------------
alter vp1 ac = 0
alter izv ac = 1
save VDD
ac dec 40 0.1e9 10e9
let zvdd = mag(v(VDD))
let zvdd_max_ohm = vecmax(zvdd)
* a probe that drove nothing gives 0, so no figure
if zvdd_max_ohm gt 0
  print zvdd_max_ohm
end
.endc
.end
