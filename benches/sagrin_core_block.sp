Sagrin sagrin_core block: input impedance Zi1 at G1 and M1's drain current
* ==========================================================================
*  sagrin_core_block.sp  The cascode core alone, biased as in the chip
* ==========================================================================
* The core with its coils: Ls = ls_esd (Q = qls) from S1 to VSS, Ld =
* 1.7 nH (Q = qld) from VDD to D2, and the follower's gate (about 70 fF)
* on D2. Supply {vdd} through the 1 nH, 0.2 ohm bond wire onto 50 pF of
* on-die decap (the clamp's). G2 sits at VDD through R_CAS (11 kohm) and is
* held there at RF by C_CAS (1.3 pF), as the bias block does. G1 gets its
* DC level as in the chip: {iref} into a diode of MB's size (2 fingers of
* M1's 3 um x 0.18 um finger), whose gate feeds G1 through R_B (30 kohm),
* with C_B (1.3 pF) on it. A 1 A AC current into G1 reads Zi1 = V(G1)
* with R_B's shunt in it, as the sizing script takes it.
* re_zi1_ohm must stay above 50 ohm (C_P brings Re{Zi1'} down to 50 ohm);
* id_ma (the current in Ls, M1's drain current) and vg1_v are printed for
* information.
.include ../cells/coil.sp
.include ../cells/match.params
.include ../cells/sagrin_core.sp
.param vdd=1.2 iref=200u qls=10 qld=8

Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2
Cdec  VDD 0 50p

Iref  VDD ref {iref}
XMB   ref ref 0 0 sg13_lv_nmos w=6u l=0.18u ng=2
Cb    ref 0 1.3p
Rb    ref G1 30k
Iin   0 G1 DC 0 AC 1

Rcas  VDD G2 11k
Ccas  G2 VDD 1.3p

Xcore G1 S1 G2 D2 VDD 0 sagrin_core
Xls   S1 sx coil l={ls_esd} q={qls}
Vls   sx 0 0
Xld   VDD D2 coil l=1.7n q={qld}
Cbuf  D2 0 70f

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
