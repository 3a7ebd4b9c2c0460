Sagrin leak: the clamp's leakage in steady state, and the input ESD's
* ==========================================================================
*  leak.sp  Clamp and input ESD leakage in steady state
* ==========================================================================
* The run lasts 60 us so the clamp's trigger (tau about 2 us) and the decap
* have settled before the last 10 us are averaged.
.include ../cells/sagrin_clamp.sp
.include ../cells/sagrin_esd.sp
.param vdd=1.2

* --------------------------------------------------------------------------
*  Clamp on the ramped supply
* --------------------------------------------------------------------------
Vsup  vsup 0 PWL(0 0 10u {vdd})
Lbond vsup vb 1n
Rbond vb VDD 0.2
Xclamp VDD 0 sagrin_clamp

* --------------------------------------------------------------------------
*  Input ESD, RFIN at G1's DC level
* --------------------------------------------------------------------------
Vde   vde 0 {vdd}
Vrf   vrf 0 0.6
Xesd  vrf vde 0 sagrin_esd

.control
save VDD i(vsup) i(vde) i(vrf)
tran 20n 60u 0 200n

* --------------------------------------------------------------------------
*  Averages over the last 10 us
* --------------------------------------------------------------------------
* meas avg integrates over time, so uneven steps do not weight the samples
let treached = vecmax(time)
if treached gt 0.9999*60e-6
  meas tran isup_avg avg i(vsup) from=50u to=60u
  meas tran isup_max max i(vsup) from=50u to=60u
  meas tran isup_min min i(vsup) from=50u to=60u
  meas tran ivde_avg avg i(vde) from=50u to=60u
  meas tran ivrf_avg avg i(vrf) from=50u to=60u
  let leak_na = -isup_avg*1e9
  let leak_drift_na = (isup_max - isup_min)*1e9
  let esd_vdd_leak_na = -ivde_avg*1e9
  let esd_rfin_leak_na = -ivrf_avg*1e9
  print leak_na leak_drift_na esd_vdd_leak_na esd_rfin_leak_na
else
  echo "leak: the transient stopped at $&treached s; no figure"
end
.endc
.end
