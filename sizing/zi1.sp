Sagrin Zi1: input impedance at G1 without ESD, pad or RFIN route
* ==========================================================================
*  zi1.sp  Zi1 = V(G1) for 1 A into G1
* ==========================================================================

* --------------------------------------------------------------------------
*  Filled per run by match.py
* --------------------------------------------------------------------------
@HEADER@
@NETLIST@
.include @SIZING@/sagrin_zi1.sp
.param sagrin_ld = @LD@

* --------------------------------------------------------------------------
*  Amplifier at the product's bias
* --------------------------------------------------------------------------
* Keep VDD ideal, leaving the bond wire and the clamp out of Zi1.
Vdd   VDD   0     {vdd}
Iref  VDD   IREF  DC {iref}
Xamp  G1    RFOUT IREF VDD 0 sagrin_zi1 ls=@LS@
Rload RFOUT 0     50
Cload RFOUT 0     {cload}
Iin   0     G1    DC 0 AC 1

.control
set numdgt=12
save G1
op
let vg1_dc = v(G1)
print vg1_dc
ac lin 1 @FREQ@ @FREQ@
let zi1_re = real(v(G1))
let zi1_im = imag(v(G1))
print zi1_re zi1_im
.endc
.end
