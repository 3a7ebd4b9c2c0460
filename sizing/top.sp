Sagrin top values: pad, RFIN route load and Ld as the top cell holds them
* ==========================================================================
*  top.sp  C_PAD, route load and Ld, printed
* ==========================================================================
* Deck template of sizing/match.py; fields between at-signs are filled per
* run. The route load is read from the instance, so the corner's scaling of
* parasitic capacitors is in it. No analysis runs.
@HEADER@
.include @CELLS@/sagrin.sp
.csparam c_pad = {cpad}
.csparam l_d   = {sagrin_ld}

Xchip RFIN RFOUT IREF VDD 0 sagrin

.control
set numdgt=12
let c_route = @c.xchip.xcwin.c1[capacitance]
print c_pad c_route l_d
quit 0
.endc
.end
