Sagrin sagrin_core block: input impedance Zi1 at G1 and M1's drain current
* ==========================================================================
*  sagrin_core_block.sp  The cascode core alone, biased as in the chip
* ==========================================================================

* --------------------------------------------------------------------------
*  Netlists and parameters
* --------------------------------------------------------------------------
* The top brings the coil model, ls_esd and its own Ld (sagrin_ld); the
* sign-off replaces its sagrin_core with the extracted one.
.include ../cells/sagrin.sp
.param vdd=1.2 iref=200u qls=10 qld=8

* Supply, bond wire and the clamp's decap
Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2
Cdec  VDD 0 50p

* G1 bias as in the chip, MB's diode behind R_B and C_B
Iref  VDD ref {iref}
XMB   ref ref 0 0 sg13_lv_nmos w=6u l=0.18u ng=2
Cb    ref 0 1.3p
Rb    ref G1 30k

* 1 A AC into G1, so V(G1) reads Zi1 with R_B's shunt in it, as the sizing
* script takes it
Iin   0 G1 DC 0 AC 1

* G2 held at VDD by R_CAS and C_CAS
Rcas  VDD G2 11k
Ccas  G2 VDD 1.3p

* --------------------------------------------------------------------------
*  Block and coils
* --------------------------------------------------------------------------
Xcore G1 S1 G2 D2 VDD 0 sagrin_core

* Ls with a 0 V sense source for M1's drain current
Xls   S1 sx coil l={ls_esd} q={qls}
Vls   sx 0 0

* Ld and the follower's gate
Xld   VDD D2 coil l={sagrin_ld} q={qld}
Cbuf  D2 0 70f

* --------------------------------------------------------------------------
*  Measures
* --------------------------------------------------------------------------
* re_zi1_ohm must stay above 50 ohm, because C_P brings Re{Zi1'} down to
* 50 ohm. id_ma and vg1_v are for information.
.control
set numdgt=8
save G1 ref D2 i(vls)
op
let id_ma = i(vls)*1e3
let vg1_v = v(G1)
print id_ma vg1_v
ac lin 1 2.45e9 2.45e9
let re_zi1_ohm = real(v(G1))
let im_zi1_ohm = imag(v(G1))
print re_zi1_ohm im_zi1_ohm
.endc
.end
