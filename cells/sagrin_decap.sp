* ==========================================================================
*  sagrin_decap.sp  Damped supply decap of the differential chip
* ==========================================================================
* Hand-written. Both halves' common-mode current returns through VDD, so the
* differential chip has a second VDD pad and bond wire (in every bench) and
* this decap beside the clamp's. Thick-oxide gates, since the rail reaches
* 2 V under a zap; no MIM, since the clamp's MIM already fills the kit's
* recommended MIM area for a chip (MIM.gR).
.subckt sagrin_decap VDD VSS

* --------------------------------------------------------------------------
*  Eight branches, hv NMOS gate on VDD behind 12.5 ohm
* --------------------------------------------------------------------------
* 17,200 um2 of gate; 1 um channels keep the channel's own resistance
* under the damping resistor's. 1.6 ohm in all, near sqrt(L/C) for the two
* 1 nH bond wires in parallel.
XM1 B1 VDD B1 VSS sg13_hv_nmos w=2150u l=1u ng=215
XR1 B1 VSS VSS rppd w=16u l=0.5u
XM2 B2 VDD B2 VSS sg13_hv_nmos w=2150u l=1u ng=215
XR2 B2 VSS VSS rppd w=16u l=0.5u
XM3 B3 VDD B3 VSS sg13_hv_nmos w=2150u l=1u ng=215
XR3 B3 VSS VSS rppd w=16u l=0.5u
XM4 B4 VDD B4 VSS sg13_hv_nmos w=2150u l=1u ng=215
XR4 B4 VSS VSS rppd w=16u l=0.5u
XM5 B5 VDD B5 VSS sg13_hv_nmos w=2150u l=1u ng=215
XR5 B5 VSS VSS rppd w=16u l=0.5u
XM6 B6 VDD B6 VSS sg13_hv_nmos w=2150u l=1u ng=215
XR6 B6 VSS VSS rppd w=16u l=0.5u
XM7 B7 VDD B7 VSS sg13_hv_nmos w=2150u l=1u ng=215
XR7 B7 VSS VSS rppd w=16u l=0.5u
XM8 B8 VDD B8 VSS sg13_hv_nmos w=2150u l=1u ng=215
XR8 B8 VSS VSS rppd w=16u l=0.5u
.ends sagrin_decap
