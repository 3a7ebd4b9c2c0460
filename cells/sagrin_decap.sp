* ==========================================================================
*  sagrin_decap.sp  Damped supply decap of the differential chip
* ==========================================================================
* Hand-written. Both halves' common-mode current returns through the one
* VDD bond wire, so the differential chip needs about half the clamp's
* |Z(VDD)|: 288 pF more, damped near the bond wire's sqrt(L/C).
.subckt sagrin_decap VDD VSS

* --------------------------------------------------------------------------
*  16 branches of 18 pF, each behind 50 ohm
* --------------------------------------------------------------------------
* 3.1 ohm in all, near the optimum for 1 nH; 1.6 ohm left |Z| 0.3 ohm higher
XC01a VDD B01 cap_cmim w=55u l=55u
XC01b VDD B01 cap_cmim w=55u l=55u
XC01c VDD B01 cap_cmim w=55u l=55u
XC01d VDD B01 cap_cmim w=55u l=55u
XR01  B01 VSS VSS rppd w=4u l=0.5u

XC02a VDD B02 cap_cmim w=55u l=55u
XC02b VDD B02 cap_cmim w=55u l=55u
XC02c VDD B02 cap_cmim w=55u l=55u
XC02d VDD B02 cap_cmim w=55u l=55u
XR02  B02 VSS VSS rppd w=4u l=0.5u

XC03a VDD B03 cap_cmim w=55u l=55u
XC03b VDD B03 cap_cmim w=55u l=55u
XC03c VDD B03 cap_cmim w=55u l=55u
XC03d VDD B03 cap_cmim w=55u l=55u
XR03  B03 VSS VSS rppd w=4u l=0.5u

XC04a VDD B04 cap_cmim w=55u l=55u
XC04b VDD B04 cap_cmim w=55u l=55u
XC04c VDD B04 cap_cmim w=55u l=55u
XC04d VDD B04 cap_cmim w=55u l=55u
XR04  B04 VSS VSS rppd w=4u l=0.5u

XC05a VDD B05 cap_cmim w=55u l=55u
XC05b VDD B05 cap_cmim w=55u l=55u
XC05c VDD B05 cap_cmim w=55u l=55u
XC05d VDD B05 cap_cmim w=55u l=55u
XR05  B05 VSS VSS rppd w=4u l=0.5u

XC06a VDD B06 cap_cmim w=55u l=55u
XC06b VDD B06 cap_cmim w=55u l=55u
XC06c VDD B06 cap_cmim w=55u l=55u
XC06d VDD B06 cap_cmim w=55u l=55u
XR06  B06 VSS VSS rppd w=4u l=0.5u

XC07a VDD B07 cap_cmim w=55u l=55u
XC07b VDD B07 cap_cmim w=55u l=55u
XC07c VDD B07 cap_cmim w=55u l=55u
XC07d VDD B07 cap_cmim w=55u l=55u
XR07  B07 VSS VSS rppd w=4u l=0.5u

XC08a VDD B08 cap_cmim w=55u l=55u
XC08b VDD B08 cap_cmim w=55u l=55u
XC08c VDD B08 cap_cmim w=55u l=55u
XC08d VDD B08 cap_cmim w=55u l=55u
XR08  B08 VSS VSS rppd w=4u l=0.5u

XC09a VDD B09 cap_cmim w=55u l=55u
XC09b VDD B09 cap_cmim w=55u l=55u
XC09c VDD B09 cap_cmim w=55u l=55u
XC09d VDD B09 cap_cmim w=55u l=55u
XR09  B09 VSS VSS rppd w=4u l=0.5u

XC10a VDD B10 cap_cmim w=55u l=55u
XC10b VDD B10 cap_cmim w=55u l=55u
XC10c VDD B10 cap_cmim w=55u l=55u
XC10d VDD B10 cap_cmim w=55u l=55u
XR10  B10 VSS VSS rppd w=4u l=0.5u

XC11a VDD B11 cap_cmim w=55u l=55u
XC11b VDD B11 cap_cmim w=55u l=55u
XC11c VDD B11 cap_cmim w=55u l=55u
XC11d VDD B11 cap_cmim w=55u l=55u
XR11  B11 VSS VSS rppd w=4u l=0.5u

XC12a VDD B12 cap_cmim w=55u l=55u
XC12b VDD B12 cap_cmim w=55u l=55u
XC12c VDD B12 cap_cmim w=55u l=55u
XC12d VDD B12 cap_cmim w=55u l=55u
XR12  B12 VSS VSS rppd w=4u l=0.5u

XC13a VDD B13 cap_cmim w=55u l=55u
XC13b VDD B13 cap_cmim w=55u l=55u
XC13c VDD B13 cap_cmim w=55u l=55u
XC13d VDD B13 cap_cmim w=55u l=55u
XR13  B13 VSS VSS rppd w=4u l=0.5u

XC14a VDD B14 cap_cmim w=55u l=55u
XC14b VDD B14 cap_cmim w=55u l=55u
XC14c VDD B14 cap_cmim w=55u l=55u
XC14d VDD B14 cap_cmim w=55u l=55u
XR14  B14 VSS VSS rppd w=4u l=0.5u

XC15a VDD B15 cap_cmim w=55u l=55u
XC15b VDD B15 cap_cmim w=55u l=55u
XC15c VDD B15 cap_cmim w=55u l=55u
XC15d VDD B15 cap_cmim w=55u l=55u
XR15  B15 VSS VSS rppd w=4u l=0.5u

XC16a VDD B16 cap_cmim w=55u l=55u
XC16b VDD B16 cap_cmim w=55u l=55u
XC16c VDD B16 cap_cmim w=55u l=55u
XC16d VDD B16 cap_cmim w=55u l=55u
XR16  B16 VSS VSS rppd w=4u l=0.5u
.ends sagrin_decap
