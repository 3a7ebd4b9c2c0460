Sagrin top values: pad, RFIN route load and Ld as the top cell holds them
* ==========================================================================
*  top.sp  C_PAD, route load and Ld, printed
* ==========================================================================

* --------------------------------------------------------------------------
*  Filled per run by match.py
* --------------------------------------------------------------------------
@HEADER@
.include @CELLS@/sagrin.sp
.csparam c_pad = {cpad}
.csparam l_d   = {sagrin_ld}

* --------------------------------------------------------------------------
*  Top cell, no analysis
* --------------------------------------------------------------------------
* Read the route load from the instance, which carries the corner's scaling
* of parasitic capacitors.
Xchip RFIN RFOUT IREF VDD 0 sagrin

.control
set numdgt=12
let c_route = @c.xchip.xcwin.c1[capacitance]
print c_pad c_route l_d
quit 0
.endc
.end
