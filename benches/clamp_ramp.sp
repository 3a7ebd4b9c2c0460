Sagrin clamp_ramp: a 10 us power-up ramp of VDD must not fire the clamp
* ==========================================================================
*  clamp_ramp.sp  The clamp on a 10 us power-up ramp
* ==========================================================================
* The decap alone draws about 155 pF x vdd/10 us = 20 uA on the ramp.
.include ../cells/sagrin_clamp.sp
.param vdd=1.2

* --------------------------------------------------------------------------
*  Clamp on the ramped supply
* --------------------------------------------------------------------------
Vsup  vsup 0 PWL(0 0 10u {vdd} 20u {vdd})
Lbond vsup vb 1n
Rbond vb VDD 0.2
Xclamp VDD 0 sagrin_clamp

.control
save VDD xclamp.g i(vsup)
tran 5n 20u 0 50n

* --------------------------------------------------------------------------
*  Peak current and gate voltage
* --------------------------------------------------------------------------
let isup = -i(vsup)
let ramp_peak_ma = vecmax(isup)*1e3
let ramp_peak_us = vecmax(time*(isup ge vecmax(isup)))*1e6
let ramp_gate_peak_v = vecmax(v(xclamp.g))
* peaks of a transient that stopped short are not figures
let treached = vecmax(time)
if treached gt 0.9999*20e-6
  print ramp_peak_ma ramp_peak_us ramp_gate_peak_v
else
  echo "clamp_ramp: the transient stopped at $&treached s; no figure"
end
.endc
.end
