Sagrin zapin: 2 kV HBM into RFIN in the four pin modes, M1's gate stress
* ==========================================================================
*  zapin.sp  2 kV HBM into RFIN, four pin modes
* ==========================================================================
* PS is recorded to 1.5 us for the clamp's hold, the other modes to 300 ns
* only, since the tail of a negative zap takes minutes with the rfmode
* fingers and their gate peaks come within 10 ns.
.include ../cells/sagrin.sp
.include clamp_straps.params
.param cpad=100f cload=150f
.param pol=1 rgs=1m rgd=1T

* --------------------------------------------------------------------------
*  High-current diode models
* --------------------------------------------------------------------------
* The kit's MOS junction continues linearly beyond about 0.9 V, so on the
* kit's devices alone this zap drives RFIN to about 17 V. Each junction of
* sagrin_esd gets a high-current branch here in the bench, never in the
* cell, with the kit's own saturation current for the cell's drain.
.model dhcp D(IS=1.0e-18 N=1 EG=1.12 XTI=3 TNOM=21)
.model dhcn D(IS=1.5e-18 N=1 EG=1.12 XTI=3 TNOM=21)

* --------------------------------------------------------------------------
*  HBM source, rails and chip
* --------------------------------------------------------------------------
* 100 pF, 1.5 kohm, and 2 uH for a 3 ns rise
Chbm  hv 0 100p IC={pol*2000}
Lhbm  hv h1 2u
Rhbm  h1 RFIN 1.5k
Rgs   VSS 0 {rgs}
Rgd   VDD 0 {rgd}
Iref  0 IREF dc 0

* Open in the sign-off; 1 mohm in the bound run (make zapin-bound), which
* leaves the diode branch alone between RFIN and VSS
.param rclamp=1T
Rbypass VDD VSS {rclamp}

Cpad  RFIN VSS {cpad}
XDUT  RFIN RFOUT IREF VDD VSS sagrin
Cload RFOUT VSS {cload}
Rload RFOUT VSS 50

* --------------------------------------------------------------------------
*  High-current branches of the ESD junctions
* --------------------------------------------------------------------------
* Ron 1.0 ohm is a hand estimate until TLP data of the drawn cell. These
* follow sagrin_esd's widths, so change both together.
* XRstp is the clamp's drawn path, pin to pin, both sides here so that M1's
* bulk at the VSS pin sees the whole drop (PD crosses it too, a little
* pessimistic). XRstn stays a hand estimate of the NMOS diode's straps to
* VSS. The route from sagrin_esd to the clamp's ports is not drawn yet.
Dhp   RFIN hp dhcp
XRonp hp hp2 Rparasitic r=1.0
XRstp hp2 VDD Rparasitic r={r_strap_vdd + r_strap_vss}
Dhn   VSS hn dhcn
XRonn hn hn2 Rparasitic r=1.0
XRstn hn2 RFIN Rparasitic r=0.3

.control
set nok = 0
save RFIN VDD VSS hv xdut.s1 xdut.xclamp.g

* --------------------------------------------------------------------------
*  PS  positive, VSS grounded, VDD floating
* --------------------------------------------------------------------------
alterparam pol=1
alterparam rgs=1m
alterparam rgd=1T
reset
tran 0.1n 1.5u 0 1n uic
let m1_vgs_ps_v = vecmax(abs(v(RFIN) - v(xdut.s1)))
let m1_vgb_ps_v = vecmax(abs(v(RFIN) - v(VSS)))
let vdd_ps_v = vecmax(abs(v(VDD) - v(VSS)))
let hbm_ps_a = vecmax(abs(i(lhbm)))
* clamp on while its gate is at 0.7 V or above (hv NMOS threshold)
let gon = (v(xdut.xclamp.g) - v(VSS)) ge 0.7
let clamp_on_ns = vecmax(time*gon)*1e9
let hbm_left_ma = vecmax(abs(i(lhbm))*(time ge clamp_on_ns*1e-9))*1e3
* trigger hold: gate within 10% of a rail above 0.3 V
let rail = v(VDD) - v(VSS)
let held = ((v(xdut.xclamp.g) - v(VSS)) ge 0.9*rail)*(rail ge 0.3)
let trig_hold_ns = vecmax(time*held)*1e9
* a short run or a failed let leaves ok_ps at 0
let ok_ps = 0
let ok_ps = (vecmax(time) gt 0.9999*1.5e-6) * (m1_vgs_ps_v gt -1) * (m1_vgb_ps_v gt -1) * (vdd_ps_v gt -1) * (trig_hold_ns gt -1) * (clamp_on_ns gt -1) * (hbm_left_ma gt -1)
if ok_ps = 1
  print m1_vgs_ps_v m1_vgb_ps_v vdd_ps_v hbm_ps_a clamp_on_ns hbm_left_ma trig_hold_ns
  set g0 = "$&m1_vgs_ps_v"
  set g1 = "$&m1_vgb_ps_v"
  set r0 = "$&vdd_ps_v"
  let nk = $nok + 1
  set nok = "$&nk"
else
  echo "zapin: mode PS gave no figures"
end

* --------------------------------------------------------------------------
*  NS  negative, VSS grounded, VDD floating
* --------------------------------------------------------------------------
alterparam pol=-1
alterparam rgs=1m
alterparam rgd=1T
reset
tran 0.1n 300n 0 1n uic
let m1_vgs_ns_v = vecmax(abs(v(RFIN) - v(xdut.s1)))
let m1_vgb_ns_v = vecmax(abs(v(RFIN) - v(VSS)))
let vdd_ns_v = vecmax(abs(v(VDD) - v(VSS)))
let hbm_ns_a = vecmax(abs(i(lhbm)))
* a short run or a failed let leaves ok_ns at 0
let ok_ns = 0
let ok_ns = (vecmax(time) gt 0.9999*300e-9) * (m1_vgs_ns_v gt -1) * (m1_vgb_ns_v gt -1) * (vdd_ns_v gt -1)
if ok_ns = 1
  print m1_vgs_ns_v m1_vgb_ns_v vdd_ns_v hbm_ns_a
  set g2 = "$&m1_vgs_ns_v"
  set g3 = "$&m1_vgb_ns_v"
  set r1 = "$&vdd_ns_v"
  let nk = $nok + 1
  set nok = "$&nk"
else
  echo "zapin: mode NS gave no figures"
end

* --------------------------------------------------------------------------
*  PD  positive, VDD grounded, VSS floating
* --------------------------------------------------------------------------
alterparam pol=1
alterparam rgs=1T
alterparam rgd=1m
reset
tran 0.1n 300n 0 1n uic
let m1_vgs_pd_v = vecmax(abs(v(RFIN) - v(xdut.s1)))
let m1_vgb_pd_v = vecmax(abs(v(RFIN) - v(VSS)))
let vdd_pd_v = vecmax(abs(v(VDD) - v(VSS)))
let hbm_pd_a = vecmax(abs(i(lhbm)))
* a short run or a failed let leaves ok_pd at 0
let ok_pd = 0
let ok_pd = (vecmax(time) gt 0.9999*300e-9) * (m1_vgs_pd_v gt -1) * (m1_vgb_pd_v gt -1) * (vdd_pd_v gt -1)
if ok_pd = 1
  print m1_vgs_pd_v m1_vgb_pd_v vdd_pd_v hbm_pd_a
  set g4 = "$&m1_vgs_pd_v"
  set g5 = "$&m1_vgb_pd_v"
  set r2 = "$&vdd_pd_v"
  let nk = $nok + 1
  set nok = "$&nk"
else
  echo "zapin: mode PD gave no figures"
end

* --------------------------------------------------------------------------
*  ND  negative, VDD grounded, VSS floating
* --------------------------------------------------------------------------
alterparam pol=-1
alterparam rgs=1T
alterparam rgd=1m
reset
tran 0.1n 300n 0 1n uic
let m1_vgs_nd_v = vecmax(abs(v(RFIN) - v(xdut.s1)))
let m1_vgb_nd_v = vecmax(abs(v(RFIN) - v(VSS)))
let vdd_nd_v = vecmax(abs(v(VDD) - v(VSS)))
let hbm_nd_a = vecmax(abs(i(lhbm)))
* a short run or a failed let leaves ok_nd at 0
let ok_nd = 0
let ok_nd = (vecmax(time) gt 0.9999*300e-9) * (m1_vgs_nd_v gt -1) * (m1_vgb_nd_v gt -1) * (vdd_nd_v gt -1)
if ok_nd = 1
  print m1_vgs_nd_v m1_vgb_nd_v vdd_nd_v hbm_nd_a
  set g6 = "$&m1_vgs_nd_v"
  set g7 = "$&m1_vgb_nd_v"
  set r3 = "$&vdd_nd_v"
  let nk = $nok + 1
  set nok = "$&nk"
else
  echo "zapin: mode ND gave no figures"
end

* --------------------------------------------------------------------------
*  Worst over the modes
* --------------------------------------------------------------------------
* Each mode's peaks were kept as variables, since every run makes a new plot.
if $nok = 4
let g = vector(8)
let g[0] = $g0
let g[1] = $g1
let g[2] = $g2
let g[3] = $g3
let g[4] = $g4
let g[5] = $g5
let g[6] = $g6
let g[7] = $g7
let m1_gate_peak_v = vecmax(g)
let r = vector(4)
let r[0] = $r0
let r[1] = $r1
let r[2] = $r2
let r[3] = $r3
let vdd_peak_v = vecmax(r)
print m1_gate_peak_v vdd_peak_v
else
  echo "zapin: only $nok of the four modes gave figures; no worst"
end
.endc
.end
