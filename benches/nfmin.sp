Sagrin nfmin: NFmin and NF at 2.45 GHz from the sp analysis's noise
* ==========================================================================
*  nfmin.sp  Least noise figure of the board two-port
* ==========================================================================
* The two-port runs from the board port, behind C_DCB and L_G, to RFOUT.
* ngspice's sp noise takes its source at the circuit's temperature, so F - 1
* is scaled by T/T0 to count the source at 290 K, as the noise deck does.
.include ../cells/sagrin.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8

* --------------------------------------------------------------------------
*  Supply through the bond wire
* --------------------------------------------------------------------------
Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2
Iref  vsup IREF {iref}

* --------------------------------------------------------------------------
*  Board, pad and ports
* --------------------------------------------------------------------------
Vp1   p1 0 dc 0 ac 1 portnum 1 z0 50
Cdcb  p1 g 10p
XLg   g RFIN coil l={lg_esd} q={qlg}
Cpad  RFIN 0 {cpad}
XDUT  RFIN RFOUT IREF VDD 0 sagrin
Cload RFOUT 0 {cload}
Vp2   RFOUT 0 dc 0 ac 0 portnum 2 z0 50

.control
* --------------------------------------------------------------------------
*  Noise parameters at 2.45 GHz
* --------------------------------------------------------------------------
sp lin 1 2.45e9 2.45e9 1
let t_k = @rbond[temp] + 273.15
let nfmin_db = 10*log10(1 + (10^(real(nfmin)/10) - 1)*t_k/290)
let nf_sp_db = 10*log10(1 + (10^(real(nf)/10) - 1)*t_k/290)
print nfmin_db nf_sp_db
.endc
.end
