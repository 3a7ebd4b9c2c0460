Sagrin zapin: 2 kV HBM into RFIN in the four pin modes, lv stress
* ==========================================================================
*  zapin.sp  2 kV HBM into RFIN, four pin modes
* ==========================================================================
* PS is recorded to 1.5 us for the clamp's hold, the other modes to 300 ns:
* the zap current is down to 14% of its peak there, and every peak that
* they print comes within the first 40 ns (a 1.5 us record of every mode
* at tt and ss_hot gave the same figures).
.include ../cells/sagrin.sp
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
* follow sagrin_esd's widths, so change both together. Each branch ends on
* its pin's net, as the cell does: the route to the clamp and the clamp's
* drawn straps are the top cell's, so PS and ND cross them, NS and PD not.
Dhp   RFIN hp dhcp
XRonp hp VDD Rparasitic r=1.0
Dhn   VSS hn dhcn
XRonn hn RFIN Rparasitic r=1.0

.control
save RFIN VDD VSS IREF hv xdut.g1 xdut.s1 xdut.xcore.x xdut.g2 xdut.d2 xdut.g3 xdut.isnk
+ xdut.xclamp.xunit.g xdut.xclamp.vc xdut.xclamp.vsc

* --------------------------------------------------------------------------
*  The four modes
* --------------------------------------------------------------------------
* PS positive, VSS grounded; NS negative, VSS grounded; PD positive, VDD
* grounded; ND negative, VDD grounded. The other rail floats.
set pols  = ( 1 -1 1 -1 )
set rgss  = ( 1m 1m 1T 1T )
set rgds  = ( 1T 1T 1m 1m )
set stops = ( 1.5e-6 300e-9 300e-9 300e-9 )
set nok = 0
set k = 0
foreach mode ps ns pd nd
  let kk = $k + 1
  set k = "$&kk"
  alterparam pol = $pols[$k]
  alterparam rgs = $rgss[$k]
  alterparam rgd = $rgds[$k]
  reset
  tran 0.1n $stops[$k] 0 1n uic
  * M1: drain X, gate G1, source S1, bulk VSS
  let m1_vgs_{$mode}_v = vecmax(abs(v(xdut.g1) - v(xdut.s1)))
  let m1_vgb_{$mode}_v = vecmax(abs(v(xdut.g1) - v(VSS)))
  let m1_vgd_{$mode}_v = vecmax(abs(v(xdut.g1) - v(xdut.xcore.x)))
  let m1_vds_{$mode}_v = vecmax(abs(v(xdut.xcore.x) - v(xdut.s1)))
  * M2: drain D2, gate G2, source X
  let m2_vds_{$mode}_v = vecmax(abs(v(xdut.d2) - v(xdut.xcore.x)))
  let m2_vgs_{$mode}_v = vecmax(abs(v(xdut.g2) - v(xdut.xcore.x)))
  let m2_vgd_{$mode}_v = vecmax(abs(v(xdut.g2) - v(xdut.d2)))
  * M3: drain VDD, gate G3, source ISNK
  let m3_vds_{$mode}_v = vecmax(abs(v(VDD) - v(xdut.isnk)))
  let m3_vgs_{$mode}_v = vecmax(abs(v(xdut.g3) - v(xdut.isnk)))
  let m3_vgd_{$mode}_v = vecmax(abs(v(xdut.g3) - v(VDD)))
  * M4: drain ISNK, gate IREF, source VSS
  let m4_vds_{$mode}_v = vecmax(abs(v(xdut.isnk) - v(VSS)))
  let m4_vgs_{$mode}_v = vecmax(abs(v(IREF) - v(VSS)))
  let m4_vgd_{$mode}_v = vecmax(abs(v(IREF) - v(xdut.isnk)))
  * MB diode-connected: Vds = Vgs, M4's gate to source; Vgd nil
  let mb_vds_{$mode}_v = m4_vgs_{$mode}_v
  * rail at the pins, and the zap
  let vdd_{$mode}_v = vecmax(abs(v(VDD) - v(VSS)))
  let hbm_{$mode}_a = vecmax(abs(i(lhbm)))
  * a short run or a failed let leaves ok at 0
  let every = m1_vgs_{$mode}_v + m1_vgb_{$mode}_v + m1_vgd_{$mode}_v + m1_vds_{$mode}_v
  + + m2_vds_{$mode}_v + m2_vgs_{$mode}_v + m2_vgd_{$mode}_v
  + + m3_vds_{$mode}_v + m3_vgs_{$mode}_v + m3_vgd_{$mode}_v
  + + m4_vds_{$mode}_v + m4_vgs_{$mode}_v + m4_vgd_{$mode}_v
  + + mb_vds_{$mode}_v + vdd_{$mode}_v + hbm_{$mode}_a
  let ok = 0
  let ok = (vecmax(time) gt 0.9999*$stops[$k]) * (every gt -1)
  if ok = 1
    print m1_vgs_{$mode}_v m1_vgb_{$mode}_v m1_vgd_{$mode}_v m1_vds_{$mode}_v
    print m2_vds_{$mode}_v m2_vgs_{$mode}_v m2_vgd_{$mode}_v
    print m3_vds_{$mode}_v m3_vgs_{$mode}_v m3_vgd_{$mode}_v
    print m4_vds_{$mode}_v m4_vgs_{$mode}_v m4_vgd_{$mode}_v
    print mb_vds_{$mode}_v vdd_{$mode}_v hbm_{$mode}_a
    set plot_{$mode} = $curplot
    let nk = $nok + 1
    set nok = "$&nk"
  else
    echo "zapin: mode $mode gave no figures"
  end
end

* --------------------------------------------------------------------------
*  The clamp in PS
* --------------------------------------------------------------------------
if $?plot_ps
  setplot $plot_ps
  * clamp on while its gate is 0.7 V or more over the units' own source
  * (hv NMOS threshold), behind the route and straps from the VSS pin
  let gon = (v(xdut.xclamp.xunit.g) - v(xdut.xclamp.vsc)) ge 0.7
  let clamp_on_ns = vecmax(time*gon)*1e9
  let hbm_left_ma = vecmax(abs(i(lhbm))*(time ge clamp_on_ns*1e-9))*1e3
  * trigger hold: gate within 10% of the units' rail above 0.3 V
  let rail = v(xdut.xclamp.vc) - v(xdut.xclamp.vsc)
  let held = ((v(xdut.xclamp.xunit.g) - v(xdut.xclamp.vsc)) ge 0.9*rail)*(rail ge 0.3)
  let trig_hold_ns = vecmax(time*held)*1e9
  let okc = 0
  let okc = (clamp_on_ns gt -1) * (hbm_left_ma gt -1) * (trig_hold_ns gt -1)
  if okc = 1
    print clamp_on_ns hbm_left_ma trig_hold_ns
  else
    echo "zapin: no clamp timing in PS"
  end
end

* --------------------------------------------------------------------------
*  Worst over the modes
* --------------------------------------------------------------------------
* Each mode's figures stay in its own plot, named in plot_MODE.
if $nok = 4
  foreach s m1_vgs m1_vgb m1_vgd m1_vds m2_vds m2_vgs m2_vgd m3_vds m3_vgs m3_vgd m4_vds m4_vgs m4_vgd mb_vds vdd
    let w = vector(4)
    let w[0] = {$plot_ps}.{$s}_ps_v
    let w[1] = {$plot_ns}.{$s}_ns_v
    let w[2] = {$plot_pd}.{$s}_pd_v
    let w[3] = {$plot_nd}.{$s}_nd_v
    let {$s}_peak_v = vecmax(w)
  end
  * M1's gate to source, bulk and drain; each other device's three
  let w = vector(3)
  let w[0] = m1_vgs_peak_v
  let w[1] = m1_vgb_peak_v
  let w[2] = m1_vgd_peak_v
  let m1_gate_peak_v = vecmax(w)
  foreach d m2 m3 m4
    let w = vector(3)
    let w[0] = {$d}_vds_peak_v
    let w[1] = {$d}_vgs_peak_v
    let w[2] = {$d}_vgd_peak_v
    let {$d}_peak_v = vecmax(w)
  end
  let mb_peak_v = mb_vds_peak_v
  print m1_vgs_peak_v m1_vgb_peak_v m1_vgd_peak_v m1_vds_peak_v m1_gate_peak_v
  print m2_vds_peak_v m2_vgs_peak_v m2_vgd_peak_v m2_peak_v
  print m3_vds_peak_v m3_vgs_peak_v m3_vgd_peak_v m3_peak_v
  print m4_vds_peak_v m4_vgs_peak_v m4_vgd_peak_v m4_peak_v
  print mb_vds_peak_v mb_peak_v vdd_peak_v
else
  echo "zapin: only $nok of the four modes gave figures; no worst"
end
.endc
.end
