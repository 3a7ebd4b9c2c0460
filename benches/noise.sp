Sagrin noise: noise figure at 2.45 GHz from .noise, ESD junctions included
* ==========================================================================
*  noise.sp  Noise figure from .noise, ESD included
* ==========================================================================
* The 50 ohm source and the port-2 load are noiseless. The source counts as
* 4 k T0 R with T0 = 290 K at every corner's temperature.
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
*  Source, board, pad and load
* --------------------------------------------------------------------------
Vs    src 0 dc 0 ac 1
Rs    src p1 50 noisy=0
Cdcb  p1 g 10p
XLg   g RFIN coil l={lg_esd} q={qlg}
Cpad  RFIN 0 {cpad}
XDUT  RFIN RFOUT IREF VDD 0 sagrin
Cload RFOUT 0 {cload}
Rload RFOUT 0 50 noisy=0

.control
* --------------------------------------------------------------------------
*  NF at 2.45 GHz
* --------------------------------------------------------------------------
noise v(RFOUT) vs lin 1 2.45e9 2.45e9 1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
print nf_db
* output densities for noise_shares.py
print all > noise_spectra.txt

* --------------------------------------------------------------------------
*  NF curve for the datasheet
* --------------------------------------------------------------------------
* The last plot of a noise run is its integrated noise, so the spectrum is
* the one before it.
noise v(RFOUT) vs lin 41 1.5e9 3.5e9
setplot previous
let nf_curve_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata noise_nf.txt nf_curve_db
.endc
.end
