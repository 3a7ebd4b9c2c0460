* ==========================================================================
*  sagrin_decap.sp  Damped supply decap of the differential chip
* ==========================================================================
* The header and comments are hand-written; the branch lines are typed out
* by cells/sagrin_decap_branches.py. Both halves' common-mode current returns through VDD, so the
* differential chip has a second VDD pad and bond wire (in every bench) and
* this decap beside the clamp's. Thick-oxide gates, since the rail reaches
* 2 V under a zap; no MIM, since the clamp's MIM already fills the kit's
* recommended MIM area for a chip (MIM.gR).
.subckt sagrin_decap VDD VSS

* --------------------------------------------------------------------------
*  Eight branches, hv NMOS gate on VDD behind 13.3 ohm
* --------------------------------------------------------------------------
* 38,400 um2 of gate: the 7.4 nm thick oxide gives about 4.7 fF/um2 in
* inversion, 180 pF at tt and 171 pF at ss_hot. 1 um channels keep the
* channel's own resistance (0.2 to 0.3 ohm a branch, by hand) well under
* the damping resistor's. 13.3 ohm a branch, 1.67 ohm in all, 1.59 ohm with
* the gates' bulk capacitance across it: near sqrt(L/C) for the two 1 nH
* bond wires in parallel (1.7 ohm).
* Each branch is drawn as four PCells of 120 fingers, each written as its
* fingers (ng=1, m=120): the kit's model puts a fixed 35 ohm of gate
* resistance (rgo) on every instance whatever its ng, 4.4 ohm in all on
* eight ng=215 instances, while the drawn gate, contacted over every
* finger, has about 0.1 ohm a branch.

* Branch 1
XM1a B1 VDD B1  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM1b B1 VDD B1  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM1c B1 VDD B1  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM1d B1 VDD B1  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XR1  B1 VSS VSS     rppd         w=15u l=0.5u

* Branch 2
XM2a B2 VDD B2  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM2b B2 VDD B2  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM2c B2 VDD B2  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM2d B2 VDD B2  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XR2  B2 VSS VSS     rppd         w=15u l=0.5u

* Branch 3
XM3a B3 VDD B3  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM3b B3 VDD B3  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM3c B3 VDD B3  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM3d B3 VDD B3  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XR3  B3 VSS VSS     rppd         w=15u l=0.5u

* Branch 4
XM4a B4 VDD B4  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM4b B4 VDD B4  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM4c B4 VDD B4  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM4d B4 VDD B4  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XR4  B4 VSS VSS     rppd         w=15u l=0.5u

* Branch 5
XM5a B5 VDD B5  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM5b B5 VDD B5  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM5c B5 VDD B5  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM5d B5 VDD B5  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XR5  B5 VSS VSS     rppd         w=15u l=0.5u

* Branch 6
XM6a B6 VDD B6  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM6b B6 VDD B6  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM6c B6 VDD B6  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM6d B6 VDD B6  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XR6  B6 VSS VSS     rppd         w=15u l=0.5u

* Branch 7
XM7a B7 VDD B7  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM7b B7 VDD B7  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM7c B7 VDD B7  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM7d B7 VDD B7  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XR7  B7 VSS VSS     rppd         w=15u l=0.5u

* Branch 8
XM8a B8 VDD B8  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM8b B8 VDD B8  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM8c B8 VDD B8  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XM8d B8 VDD B8  VSS sg13_hv_nmos w=10u l=1u ng=1 m=120
XR8  B8 VSS VSS     rppd         w=15u l=0.5u
.ends sagrin_decap
