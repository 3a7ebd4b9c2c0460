Sagrin zap: 1 A step into the unpowered VDD pin, 10 ns rise, 100 ns, then off
* ==========================================================================
*  zap.sp  1 A step into the unpowered VDD pin
* ==========================================================================
* The supply and its bond wire are disconnected, since an unpowered part
* under a zap has its VDD pin open. Every node starts at 0 V.
.include ../cells/sagrin.sp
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
*  RF ports with their bench loads
* --------------------------------------------------------------------------
Rsrc  p1 0 50
Cdcb  p1 g 10p
XLg   g RFIN coil l={lg_esd} q={qlg}
Cpad  RFIN 0 {cpad}
XDUT  RFIN RFOUT IREF VDD VSS sagrin
Cload RFOUT 0 {cload}
Rload RFOUT 0 50

.control
save VDD VSS IREF xdut.g1 xdut.s1 xdut.xcore.x xdut.g2 xdut.d2 xdut.g3 xdut.isnk
+ xdut.xclamp.xunit.g xdut.xclamp.vsc
tran 0.05n 400n 0 0.25n uic

* --------------------------------------------------------------------------
*  Peaks over the whole run
* --------------------------------------------------------------------------
* VDD pin against board ground
let vp = v(VDD)
let vdd_peak_v = vecmax(vp)
let vdd_peak_ns = vecmax(time*(vp ge vdd_peak_v))*1e9
* thin-oxide devices on the zapped rail
let m1_vgs_peak_v = vecmax(abs(v(xdut.g1) - v(xdut.s1)))
let m1_vds_peak_v = vecmax(abs(v(xdut.xcore.x) - v(xdut.s1)))
let m1_vgd_peak_v = vecmax(abs(v(xdut.g1) - v(xdut.xcore.x)))
let m2_vgd_peak_v = vecmax(abs(v(xdut.g2) - v(xdut.d2)))
let m2_vds_peak_v = vecmax(abs(v(xdut.d2) - v(xdut.xcore.x)))
let m3_vgs_peak_v = vecmax(abs(v(xdut.g3) - v(xdut.isnk)))
let m3_vds_peak_v = vecmax(abs(v(VDD) - v(xdut.isnk)))
let m4_vgs_peak_v = vecmax(abs(v(IREF) - v(VSS)))
let m4_vds_peak_v = vecmax(abs(v(xdut.isnk) - v(VSS)))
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
  set wr_singlescale
  set wr_vecnames
  wrdata zap_vdd.txt vp
else
  echo "zap: the transient stopped at $&treached s; no figure"
end
.endc
.end
