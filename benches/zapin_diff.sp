Sagrin zapin_diff: 2 kV HBM from RFINP to RFINN, rails floating
* ==========================================================================
*  zapin_diff.sp  2 kV HBM pin to pin, RFINP to RFINN
* ==========================================================================
* RFINN returns the zap and both rails float, so the current runs up
* through esd_p, across the shared clamp and down through esd_n. Both
* polarities run: the chip is symmetric, so the negative zap is the
* positive one with the halves swapped, and the two runs show it. Each is
* recorded to 100 ns: every peak printed comes within the first 40 ns, and
* the zap current falls from 6 ns on (51% of its peak at 100 ns). A 300 ns
* record gave the same figures at tt, ss_hot and ss_cold.
.include ../cells/sagrin_diff.sp
.param cpad=100f cload=150f
.param pol=1

* --------------------------------------------------------------------------
*  High-current diode models
* --------------------------------------------------------------------------
* The kit's MOS junction continues linearly beyond about 0.9 V. Each
* junction of both sagrin_esd gets a high-current branch here in the
* bench, never in the cell, with the kit's own saturation current for the
* cell's drain (zapin.sp's).
.model dhcp D(IS=1.0e-18 N=1 EG=1.12 XTI=3 TNOM=21)
.model dhcn D(IS=1.5e-18 N=1 EG=1.12 XTI=3 TNOM=21)

* --------------------------------------------------------------------------
*  HBM source, return pin, floating rails and chip
* --------------------------------------------------------------------------
* 100 pF, 1.5 kohm, and 2 uH for a 3 ns rise
Chbm  hv 0 100p IC={pol*2000}
Lhbm  hv h1 2u
Rhbm  h1 RFINP 1.5k
* RFINN the tester's return; the rails float
Rret  RFINN 0 1m
Rgs   VSS 0 1T
Rgd   VDD 0 1T
Iref  0 IREF dc 0

Cpadp  RFINP VSS {cpad}
Cpadn  RFINN VSS {cpad}
XDUT   RFINP RFINN RFOUTP RFOUTN IREF VDD VSS sagrin_diff
Cloadp RFOUTP VSS {cload}
Rloadp RFOUTP VSS 50
Cloadn RFOUTN VSS {cload}
Rloadn RFOUTN VSS 50

* --------------------------------------------------------------------------
*  High-current branches of both pins' ESD junctions
* --------------------------------------------------------------------------
* Ron 1.0 ohm is a hand estimate until TLP data of the drawn cell. These
* follow sagrin_esd's widths, so change both together. Each branch ends on
* its pin's net, as the cell does.
Dhpp   RFINP hpp dhcp
XRonpp hpp VDD Rparasitic r=1.0
Dhnp   VSS hnp dhcn
XRonnp hnp RFINP Rparasitic r=1.0
Dhpn   RFINN hpn dhcp
XRonpn hpn VDD Rparasitic r=1.0
Dhnn   VSS hnn dhcn
XRonnn hnn RFINN Rparasitic r=1.0

.control
save RFINP RFINN VDD VSS IREF hv
+ xdut.g1p xdut.xp.s1 xdut.xp.xcore.x xdut.xp.g2 xdut.xp.d2 xdut.xp.g3 xdut.isnkp
+ xdut.g1n xdut.xn.s1 xdut.xn.xcore.x xdut.xn.g2 xdut.xn.d2 xdut.xn.g3 xdut.isnkn

* --------------------------------------------------------------------------
*  Both polarities
* --------------------------------------------------------------------------
* pos: RFINP driven positive; neg: negative, which the halves swapped make
* the same zap
set pols = ( 1 -1 )
set nok = 0
set k = 0
foreach mode pos neg
  let kk = $k + 1
  set k = "$&kk"
  alterparam pol = $pols[$k]
  reset
  tran 0.1n 100n 0 1n uic
  * M1P: drain X, gate G1P, source S1, bulk VSS
  let m1p_vgs_{$mode}_v = vecmax(abs(v(xdut.g1p) - v(xdut.xp.s1)))
  let m1p_vgb_{$mode}_v = vecmax(abs(v(xdut.g1p) - v(VSS)))
  let m1p_vgd_{$mode}_v = vecmax(abs(v(xdut.g1p) - v(xdut.xp.xcore.x)))
  let m1p_vds_{$mode}_v = vecmax(abs(v(xdut.xp.xcore.x) - v(xdut.xp.s1)))
  * M2P: drain D2, gate G2, source X
  let m2p_vds_{$mode}_v = vecmax(abs(v(xdut.xp.d2) - v(xdut.xp.xcore.x)))
  let m2p_vgs_{$mode}_v = vecmax(abs(v(xdut.xp.g2) - v(xdut.xp.xcore.x)))
  let m2p_vgd_{$mode}_v = vecmax(abs(v(xdut.xp.g2) - v(xdut.xp.d2)))
  * M3P: drain VDD, gate G3, source ISNKP
  let m3p_vds_{$mode}_v = vecmax(abs(v(VDD) - v(xdut.isnkp)))
  let m3p_vgs_{$mode}_v = vecmax(abs(v(xdut.xp.g3) - v(xdut.isnkp)))
  let m3p_vgd_{$mode}_v = vecmax(abs(v(xdut.xp.g3) - v(VDD)))
  * M4P: drain ISNKP, gate IREF, source VSS
  let m4p_vds_{$mode}_v = vecmax(abs(v(xdut.isnkp) - v(VSS)))
  let m4p_vgs_{$mode}_v = vecmax(abs(v(IREF) - v(VSS)))
  let m4p_vgd_{$mode}_v = vecmax(abs(v(IREF) - v(xdut.isnkp)))
  * M1N: drain X, gate G1N, source S1, bulk VSS
  let m1n_vgs_{$mode}_v = vecmax(abs(v(xdut.g1n) - v(xdut.xn.s1)))
  let m1n_vgb_{$mode}_v = vecmax(abs(v(xdut.g1n) - v(VSS)))
  let m1n_vgd_{$mode}_v = vecmax(abs(v(xdut.g1n) - v(xdut.xn.xcore.x)))
  let m1n_vds_{$mode}_v = vecmax(abs(v(xdut.xn.xcore.x) - v(xdut.xn.s1)))
  * M2N: drain D2, gate G2, source X
  let m2n_vds_{$mode}_v = vecmax(abs(v(xdut.xn.d2) - v(xdut.xn.xcore.x)))
  let m2n_vgs_{$mode}_v = vecmax(abs(v(xdut.xn.g2) - v(xdut.xn.xcore.x)))
  let m2n_vgd_{$mode}_v = vecmax(abs(v(xdut.xn.g2) - v(xdut.xn.d2)))
  * M3N: drain VDD, gate G3, source ISNKN
  let m3n_vds_{$mode}_v = vecmax(abs(v(VDD) - v(xdut.isnkn)))
  let m3n_vgs_{$mode}_v = vecmax(abs(v(xdut.xn.g3) - v(xdut.isnkn)))
  let m3n_vgd_{$mode}_v = vecmax(abs(v(xdut.xn.g3) - v(VDD)))
  * M4N: drain ISNKN, gate IREF, source VSS
  let m4n_vds_{$mode}_v = vecmax(abs(v(xdut.isnkn) - v(VSS)))
  let m4n_vgs_{$mode}_v = vecmax(abs(v(IREF) - v(VSS)))
  let m4n_vgd_{$mode}_v = vecmax(abs(v(IREF) - v(xdut.isnkn)))
  * MB diode-connected: Vds = Vgs, M4's gate to source; Vgd nil
  let mb_vds_{$mode}_v = m4p_vgs_{$mode}_v
  * rail at the pins, and the zap
  let vdd_{$mode}_v = vecmax(abs(v(VDD) - v(VSS)))
  let hbm_{$mode}_a = vecmax(abs(i(lhbm)))
  * a short run or a failed let leaves ok at 0
  let every = m1p_vgs_{$mode}_v + m1p_vgb_{$mode}_v + m1p_vgd_{$mode}_v
  + + m1p_vds_{$mode}_v + m2p_vds_{$mode}_v + m2p_vgs_{$mode}_v + m2p_vgd_{$mode}_v
  + + m3p_vds_{$mode}_v + m3p_vgs_{$mode}_v + m3p_vgd_{$mode}_v + m4p_vds_{$mode}_v
  + + m4p_vgs_{$mode}_v + m4p_vgd_{$mode}_v + m1n_vgs_{$mode}_v + m1n_vgb_{$mode}_v
  + + m1n_vgd_{$mode}_v + m1n_vds_{$mode}_v + m2n_vds_{$mode}_v + m2n_vgs_{$mode}_v
  + + m2n_vgd_{$mode}_v + m3n_vds_{$mode}_v + m3n_vgs_{$mode}_v + m3n_vgd_{$mode}_v
  + + m4n_vds_{$mode}_v + m4n_vgs_{$mode}_v + m4n_vgd_{$mode}_v + mb_vds_{$mode}_v
  + + vdd_{$mode}_v + hbm_{$mode}_a
  let ok = 0
  let ok = (vecmax(time) gt 0.9999*100e-9) * (every gt -1)
  if ok = 1
    print m1p_vgs_{$mode}_v m1p_vgb_{$mode}_v m1p_vgd_{$mode}_v m1p_vds_{$mode}_v
    print m2p_vds_{$mode}_v m2p_vgs_{$mode}_v m2p_vgd_{$mode}_v
    print m3p_vds_{$mode}_v m3p_vgs_{$mode}_v m3p_vgd_{$mode}_v
    print m4p_vds_{$mode}_v m4p_vgs_{$mode}_v m4p_vgd_{$mode}_v
    print m1n_vgs_{$mode}_v m1n_vgb_{$mode}_v m1n_vgd_{$mode}_v m1n_vds_{$mode}_v
    print m2n_vds_{$mode}_v m2n_vgs_{$mode}_v m2n_vgd_{$mode}_v
    print m3n_vds_{$mode}_v m3n_vgs_{$mode}_v m3n_vgd_{$mode}_v
    print m4n_vds_{$mode}_v m4n_vgs_{$mode}_v m4n_vgd_{$mode}_v
    print mb_vds_{$mode}_v vdd_{$mode}_v hbm_{$mode}_a
    set plot_{$mode} = $curplot
    let nk = $nok + 1
    set nok = "$&nk"
  else
    echo "zapin_diff: the $mode zap gave no figures"
  end
end

* --------------------------------------------------------------------------
*  Worst over the polarities
* --------------------------------------------------------------------------
* Each polarity's figures stay in its own plot, named in plot_MODE.
if $nok = 2
  foreach s m1p_vgs m1p_vgb m1p_vgd m1p_vds m2p_vds m2p_vgs m2p_vgd m3p_vds m3p_vgs m3p_vgd
  + m4p_vds m4p_vgs m4p_vgd m1n_vgs m1n_vgb m1n_vgd m1n_vds m2n_vds m2n_vgs m2n_vgd
  + m3n_vds m3n_vgs m3n_vgd m4n_vds m4n_vgs m4n_vgd mb_vds vdd
    let w = vector(2)
    let w[0] = {$plot_pos}.{$s}_pos_v
    let w[1] = {$plot_neg}.{$s}_neg_v
    let {$s}_peak_v = vecmax(w)
  end
  * The gate oxide the pin-to-pin zap stresses: on the driven side M1's
  * gate to source and bulk, on the returning side its gate to drain and
  * bulk; RFINP drives in pos, RFINN (the halves swapped) in neg.
  let w = vector(4)
  let w[0] = {$plot_pos}.m1p_vgs_pos_v
  let w[1] = {$plot_pos}.m1p_vgb_pos_v
  let w[2] = {$plot_pos}.m1n_vgd_pos_v
  let w[3] = {$plot_pos}.m1n_vgb_pos_v
  let m1_gate_pin_pos_v = vecmax(w)
  let w[0] = {$plot_neg}.m1n_vgs_neg_v
  let w[1] = {$plot_neg}.m1n_vgb_neg_v
  let w[2] = {$plot_neg}.m1p_vgd_neg_v
  let w[3] = {$plot_neg}.m1p_vgb_neg_v
  let m1_gate_pin_neg_v = vecmax(w)
  let w = vector(2)
  let w[0] = m1_gate_pin_pos_v
  let w[1] = m1_gate_pin_neg_v
  let m1_gate_pin_v = vecmax(w)
  * each device's worst over both halves: M1's gate to source, bulk and
  * drain, its drain to source; each other device's three
  let w = vector(6)
  let w[0] = m1p_vgs_peak_v
  let w[1] = m1p_vgb_peak_v
  let w[2] = m1p_vgd_peak_v
  let w[3] = m1n_vgs_peak_v
  let w[4] = m1n_vgb_peak_v
  let w[5] = m1n_vgd_peak_v
  let m1_gate_peak_v = vecmax(w)
  let w = vector(2)
  let w[0] = m1p_vds_peak_v
  let w[1] = m1n_vds_peak_v
  let m1_vds_peak_v = vecmax(w)
  foreach d m2 m3 m4
    let w = vector(6)
    let w[0] = {$d}p_vds_peak_v
    let w[1] = {$d}p_vgs_peak_v
    let w[2] = {$d}p_vgd_peak_v
    let w[3] = {$d}n_vds_peak_v
    let w[4] = {$d}n_vgs_peak_v
    let w[5] = {$d}n_vgd_peak_v
    let {$d}_peak_v = vecmax(w)
  end
  let mb_peak_v = mb_vds_peak_v
  print m1p_vgs_peak_v m1p_vgb_peak_v m1p_vgd_peak_v m1p_vds_peak_v
  print m1n_vgs_peak_v m1n_vgb_peak_v m1n_vgd_peak_v m1n_vds_peak_v
  print m2p_vds_peak_v m2p_vgs_peak_v m2p_vgd_peak_v
  print m2n_vds_peak_v m2n_vgs_peak_v m2n_vgd_peak_v
  print m3p_vds_peak_v m3p_vgs_peak_v m3p_vgd_peak_v
  print m3n_vds_peak_v m3n_vgs_peak_v m3n_vgd_peak_v
  print m4p_vds_peak_v m4p_vgs_peak_v m4p_vgd_peak_v
  print m4n_vds_peak_v m4n_vgs_peak_v m4n_vgd_peak_v
  print m1_gate_pin_pos_v m1_gate_pin_neg_v m1_gate_pin_v
  print m1_gate_peak_v m1_vds_peak_v m2_peak_v m3_peak_v m4_peak_v mb_peak_v vdd_peak_v
else
  echo "zapin_diff: only $nok of the two polarities gave figures; no worst"
end
.endc
.end
