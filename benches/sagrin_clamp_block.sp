Sagrin clamp block: 1 A step into the unpowered VDD, the clamp alone
* ==========================================================================
*  sagrin_clamp_block.sp  The rail clamp alone under the chip's zap step
* ==========================================================================

* --------------------------------------------------------------------------
*  Stimulus
* --------------------------------------------------------------------------
* Leave the supply out. An unpowered part under a zap has its VDD pin open,
* so every node starts at 0 V and the corner's vdd does not enter.
Iz    0 vpin PWL(0 0 10n 1 110n 1 120n 0)

* Straps of the drawn path, as in the zap bench, since extraction gives
* capacitance only
.include ../cells/clamp_straps.params
XRsv  vpin VDD Rparasitic r={r_strap_vdd}
XRsg  VSS 0    Rparasitic r={r_strap_vss}

* --------------------------------------------------------------------------
*  Block
* --------------------------------------------------------------------------
XDUT  VDD VSS sagrin_clamp

* --------------------------------------------------------------------------
*  Measures
* --------------------------------------------------------------------------
* Take the pin's peak with vecmax over the whole run, straps included. A
* measure statement could fail and leave no figure.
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
