* ==========================================================================
*  coil.sp  Lumped coil of a given Q at 2.45 GHz
* ==========================================================================
* The kit has no inductor model. The series R gives the coil its Q at the
* carrier and is also its DC resistance, which the bias accounts for.
.subckt coil A B l=1n q=10
L1 A N {l}
R1 N B {2*3.141592653589793*2.45e9*l/q}
.ends coil
