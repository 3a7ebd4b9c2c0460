Sagrin clamp block: 1 A step into the unpowered VDD, the clamp alone
* ==========================================================================
*  sagrin_clamp_block.sp  The rail clamp alone under the chip's zap step
* ==========================================================================
* The step of the zap bench (1 A, 10 ns rise, held 100 ns, then off) into
* the floating VDD pin, on sagrin_clamp alone: every node starts at 0 V, no
* supply is connected (an unpowered part under a zap has its VDD pin open),
* so the corner's vdd does not enter. The step reaches the clamp through
* the pad-to-clamp strap and returns from its VSS through the VSS strap,
* each the zap bench's hand estimate of 0.15 ohm (about 10 squares of
* TopMetal2 plus the via stack; extraction is capacitance only), as the
* kit's Rparasitic with the aluminium temperature coefficient.
*
* vdd_peak_v is the VDD pin against the board ground, straps included: the
* peak over the whole run (vecmax), so no measure that can fail makes it.
* clamp_gate_peak_v shows that the clamp's own trigger fired.

Iz    0 vpin PWL(0 0 10n 1 110n 1 120n 0)
XRsv  vpin VDD Rparasitic r=0.15
XRsg  VSS 0 Rparasitic r=0.15
XDUT  VDD VSS sagrin_clamp

.control
set num_threads=1
save vpin VDD VSS xdut.g
tran 0.05n 400n 0 0.25n uic
let treached = vecmax(time)
if treached gt 0.9999*400e-9
  let vp = v(vpin)
  let vdd_peak_v = vecmax(vp)
  let vdd_peak_ns = vecmax(time*(vp ge vdd_peak_v))*1e9
  let clamp_gate_peak_v = vecmax(v(xdut.g) - v(VSS))
  print vdd_peak_v vdd_peak_ns clamp_gate_peak_v
else
  echo "sagrin_clamp_block: the transient stopped at $&treached s; no figure"
end
.endc
.end
