Sagrin noise_diff: differential noise figure at 2.45 GHz from .noise
* ==========================================================================
*  noise_diff.sp  Differential noise figure from .noise, ESD included
* ==========================================================================
* One source, the differential EMF, through an ideal balun: half of it, +
* and -, behind each side's 50 ohm. Both 50 ohm sources and both loads are
* noiseless; the source counts as 4 k T0 100 ohm at the differential EMF,
* T0 = 290 K at every corner's temperature.
.include ../cells/sagrin_diff.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8

* --------------------------------------------------------------------------
*  Supply through two VDD pads, each on its own bond wire
* --------------------------------------------------------------------------
Vsup   vsup 0 {vdd}
Lbond  vsup vb 1n
Rbond  vb VDD 0.2
Lbond2 vsup vb2 1n
Rbond2 vb2 VDD 0.2
Iref  vsup IREF {iref}

* --------------------------------------------------------------------------
*  Bench balun, boards, pads and loads
* --------------------------------------------------------------------------
Vs     src 0 dc 0 ac 1
EsrcP  ep 0 src 0 0.5
EsrcN  en 0 src 0 -0.5
RsP    ep p1 50 noisy=0
RsN    en p3 50 noisy=0

CdcbP  p1 gp 10p
XLgP   gp RFINP coil l={lg_esd} q={qlg}
CpadP  RFINP 0 {cpad}
CdcbN  p3 gn 10p
XLgN   gn RFINN coil l={lg_esd} q={qlg}
CpadN  RFINN 0 {cpad}

XDUT   RFINP RFINN RFOUTP RFOUTN IREF VDD 0 sagrin_diff

CloadP RFOUTP 0 {cload}
RloadP RFOUTP 0 50 noisy=0
CloadN RFOUTN 0 {cload}
RloadN RFOUTN 0 50 noisy=0

.control
* --------------------------------------------------------------------------
*  NF at 2.45 GHz
* --------------------------------------------------------------------------
* inoise is referred to Vs, the whole differential EMF
noise v(RFOUTP,RFOUTN) vs lin 1 2.45e9 2.45e9 1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
print nf_db
* output densities, for a look at each device's share
print all > noise_spectra.txt

* --------------------------------------------------------------------------
*  NF curve for the datasheet
* --------------------------------------------------------------------------
* The last plot of a noise run is its integrated noise, so the spectrum is
* the one before it.
noise v(RFOUTP,RFOUTN) vs lin 41 1.5e9 3.5e9
setplot previous
let nf_curve_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*100))
set wr_singlescale
set wr_vecnames
wrdata noise_nf.txt nf_curve_db
.endc
.end
