Sagrin zap_diff: 1 A step into the differential chip's unpowered VDD pin
* ==========================================================================
*  zap_diff.sp  1 A step into the unpowered VDD pin
* ==========================================================================
* As zap.sp on the single-ended chip: the supply and both VDD pads' bond
* wires are disconnected, every node starts at 0 V. Each lv stress is printed for
* M1P to M4P and M1N to M4N, and as the worse of the two halves under
* zap.sp's name.
.include ../cells/sagrin_diff.sp
.param cpad=100f cload=150f qlg=30

* --------------------------------------------------------------------------
*  Step, die paddle and bias reference
* --------------------------------------------------------------------------
* The step goes into the VDD pin's net, where the blocks sit; the clamp is
* behind the route and its drawn straps in the top cell. VSS is the die
* paddle on the board ground.
Iz    0 VDD PWL(0 0 10n 1 110n 1 120n 0)
Vpad  VSS 0 dc 0
Iref  0 IREF dc 0

* --------------------------------------------------------------------------
*  RF ports with their bench loads, each side
* --------------------------------------------------------------------------
Rsrcp  p1p 0 50
Cdcbp  p1p gp 10p
XLgp   gp RFINP coil l={lg_esd} q={qlg}
Cpadp  RFINP 0 {cpad}
Rsrcn  p1n 0 50
Cdcbn  p1n gn 10p
XLgn   gn RFINN coil l={lg_esd} q={qlg}
Cpadn  RFINN 0 {cpad}
XDUT   RFINP RFINN RFOUTP RFOUTN IREF VDD VSS sagrin_diff
Cloadp RFOUTP 0 {cload}
Rloadp RFOUTP 0 50
Cloadn RFOUTN 0 {cload}
Rloadn RFOUTN 0 50

.control
save VDD VSS IREF xdut.xclamp.xunit.g xdut.xclamp.vsc
+ xdut.g1p xdut.xp.s1 xdut.xp.xcore.x xdut.xp.g2 xdut.xp.d2 xdut.xp.g3 xdut.isnkp
+ xdut.g1n xdut.xn.s1 xdut.xn.xcore.x xdut.xn.g2 xdut.xn.d2 xdut.xn.g3 xdut.isnkn
tran 0.05n 400n 0 0.25n uic

* --------------------------------------------------------------------------
*  Peaks over the whole run
* --------------------------------------------------------------------------
* VDD pin against board ground
let vp = v(VDD)
let vdd_peak_v = vecmax(vp)
let vdd_peak_ns = vecmax(time*(vp ge vdd_peak_v))*1e9
* thin-oxide devices on the zapped rail, P half
let m1p_vgs_peak_v = vecmax(abs(v(xdut.g1p) - v(xdut.xp.s1)))
let m1p_vds_peak_v = vecmax(abs(v(xdut.xp.xcore.x) - v(xdut.xp.s1)))
let m1p_vgd_peak_v = vecmax(abs(v(xdut.g1p) - v(xdut.xp.xcore.x)))
let m2p_vgd_peak_v = vecmax(abs(v(xdut.xp.g2) - v(xdut.xp.d2)))
let m2p_vds_peak_v = vecmax(abs(v(xdut.xp.d2) - v(xdut.xp.xcore.x)))
let m3p_vgs_peak_v = vecmax(abs(v(xdut.xp.g3) - v(xdut.isnkp)))
let m3p_vds_peak_v = vecmax(abs(v(VDD) - v(xdut.isnkp)))
let m4p_vds_peak_v = vecmax(abs(v(xdut.isnkp) - v(VSS)))
* N half
let m1n_vgs_peak_v = vecmax(abs(v(xdut.g1n) - v(xdut.xn.s1)))
let m1n_vds_peak_v = vecmax(abs(v(xdut.xn.xcore.x) - v(xdut.xn.s1)))
let m1n_vgd_peak_v = vecmax(abs(v(xdut.g1n) - v(xdut.xn.xcore.x)))
let m2n_vgd_peak_v = vecmax(abs(v(xdut.xn.g2) - v(xdut.xn.d2)))
let m2n_vds_peak_v = vecmax(abs(v(xdut.xn.d2) - v(xdut.xn.xcore.x)))
let m3n_vgs_peak_v = vecmax(abs(v(xdut.xn.g3) - v(xdut.isnkn)))
let m3n_vds_peak_v = vecmax(abs(v(VDD) - v(xdut.isnkn)))
let m4n_vds_peak_v = vecmax(abs(v(xdut.isnkn) - v(VSS)))
* both sinks' gate, shared
let m4_vgs_peak_v = vecmax(abs(v(IREF) - v(VSS)))
* the worse half, (a + b + |a - b|)/2, undefined if either is
let m1_vgs_peak_v = (m1p_vgs_peak_v + m1n_vgs_peak_v + abs(m1p_vgs_peak_v - m1n_vgs_peak_v))/2
let m1_vds_peak_v = (m1p_vds_peak_v + m1n_vds_peak_v + abs(m1p_vds_peak_v - m1n_vds_peak_v))/2
let m1_vgd_peak_v = (m1p_vgd_peak_v + m1n_vgd_peak_v + abs(m1p_vgd_peak_v - m1n_vgd_peak_v))/2
let m2_vgd_peak_v = (m2p_vgd_peak_v + m2n_vgd_peak_v + abs(m2p_vgd_peak_v - m2n_vgd_peak_v))/2
let m2_vds_peak_v = (m2p_vds_peak_v + m2n_vds_peak_v + abs(m2p_vds_peak_v - m2n_vds_peak_v))/2
let m3_vgs_peak_v = (m3p_vgs_peak_v + m3n_vgs_peak_v + abs(m3p_vgs_peak_v - m3n_vgs_peak_v))/2
let m3_vds_peak_v = (m3p_vds_peak_v + m3n_vds_peak_v + abs(m3p_vds_peak_v - m3n_vds_peak_v))/2
let m4_vds_peak_v = (m4p_vds_peak_v + m4n_vds_peak_v + abs(m4p_vds_peak_v - m4n_vds_peak_v))/2
* clamp gate over the units' own source, high only if the clamp fired
let clamp_gate_peak_v = vecmax(v(xdut.xclamp.xunit.g) - v(xdut.xclamp.vsc))

* --------------------------------------------------------------------------
*  Figures and the VDD pin curve
* --------------------------------------------------------------------------
* peaks of a transient that stopped short are not figures
let treached = vecmax(time)
if treached gt 0.9999*400e-9
  print vdd_peak_v vdd_peak_ns clamp_gate_peak_v
  print m1_vgs_peak_v m1_vds_peak_v m1_vgd_peak_v m2_vgd_peak_v m2_vds_peak_v
  print m3_vgs_peak_v m3_vds_peak_v m4_vgs_peak_v m4_vds_peak_v
  print m1p_vgs_peak_v m1p_vds_peak_v m1p_vgd_peak_v m2p_vgd_peak_v m2p_vds_peak_v
  print m3p_vgs_peak_v m3p_vds_peak_v m4p_vds_peak_v
  print m1n_vgs_peak_v m1n_vds_peak_v m1n_vgd_peak_v m2n_vgd_peak_v m2n_vds_peak_v
  print m3n_vgs_peak_v m3n_vds_peak_v m4n_vds_peak_v
  set wr_singlescale
  set wr_vecnames
  wrdata zap_vdd.txt vp
else
  echo "zap: the transient stopped at $&treached s; no figure"
end
.endc
.end
