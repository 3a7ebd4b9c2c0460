Sagrin forms: M1's Cgg and Re{Z} and C_ESD in each device form, tt
* ==========================================================================
*  forms.sp  M1's and the ESD's capacitance in each form
* ==========================================================================
* Hand-written; make forms runs it and keeps its table. Cgg = Im(Y)/w and
* Re{Z} = Re(1/Y) at 2.45 GHz into each form's gate (S1 and X at AC
* ground), at M1's operating point in the chip's schematic at tt. m=N on
* the kit's MOS is N parallel copies, as N instances are at tt.
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
.temp 27
.include ../cells/sagrin.sp
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8

* --------------------------------------------------------------------------
*  Chip at tt, for M1's operating point
* --------------------------------------------------------------------------
Vdd   VDD 0 {vdd}
Iref  VDD IREF {iref}
Xchip RFIN RFOUT IREF VDD 0 sagrin
Rout  RFOUT 0 50
.nodeset v(xchip.g1)=0.6 v(xchip.isnk)=0.6

* --------------------------------------------------------------------------
*  M1's forms, biased from the chip's operating point
* --------------------------------------------------------------------------
Vx    x  0 dc 0.55
Vs    s1 0 dc 0.02
* signoff's netlist: 50 x ng=1, rfmode=0, pre_layout=0
Vg1   g1 0 dc 0.6 ac 1
XM1   x g1 s1 0 sg13_lv_nmos w=3u  l=0.18u ng=1  m=50 rfmode=0 pre_layout=0
* per-finger bound: 50 x ng=1, rfmode=0, pre_layout=1
Vg2   g2 0 dc 0.6 ac 1
XM2   x g2 s1 0 sg13_lv_nmos w=3u  l=0.18u ng=1  m=50 rfmode=0 pre_layout=1
* drawn PCells, rfmode=1 (40 ohm of rgo each)
Vg3   g3 0 dc 0.6 ac 1
XM3a  x g3 s1 0 sg13_lv_nmos w=75u l=0.18u ng=25 rfmode=1
XM3b  x g3 s1 0 sg13_lv_nmos w=75u l=0.18u ng=25 rfmode=1
* drawn PCells, rfmode=0, the drawn gate resistance before them: the chip's
Vg4   g4 0 dc 0.6 ac 1
XRg4  g4 g4i Rparasitic r={r_gate_m1}
XM4a  x g4i s1 0 sg13_lv_nmos w=75u l=0.18u ng=25 rfmode=0
XM4b  x g4i s1 0 sg13_lv_nmos w=75u l=0.18u ng=25 rfmode=0
* the same PCells alone
Vg8   g8 0 dc 0.6 ac 1
XM8a  x g8 s1 0 sg13_lv_nmos w=75u l=0.18u ng=25 rfmode=0
XM8b  x g8 s1 0 sg13_lv_nmos w=75u l=0.18u ng=25 rfmode=0
* earlier per-finger forms: 50 x ng=1, rfmode=1, pre_layout=0 and 1
Vg5   g5 0 dc 0.6 ac 1
XM5   x g5 s1 0 sg13_lv_nmos w=3u  l=0.18u ng=1  m=50 rfmode=1 pre_layout=0
Vg6   g6 0 dc 0.6 ac 1
XM6   x g6 s1 0 sg13_lv_nmos w=3u  l=0.18u ng=1  m=50 rfmode=1 pre_layout=1
* units of ng=5: 10 x ng=5, rfmode=1
Vg7   g7 0 dc 0.6 ac 1
XM7   x g7 s1 0 sg13_lv_nmos w=15u l=0.18u ng=5  m=10 rfmode=1

* --------------------------------------------------------------------------
*  ESD's forms, RFIN at G1's level
* --------------------------------------------------------------------------
* Per finger as Magic gives it: 20 fingers a device, each with half a
* shared 0.38 um stripe on RFIN (0.95 pm2, 5.38 um).
Ve1   e1 0 dc 0.6 ac 1
XE1p  e1 VDD VDD VDD sg13_hv_pmos w=5u l=0.4u  ng=1 m=20 ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0
XE1n  e1 0   0   0   sg13_hv_nmos w=5u l=0.45u ng=1 m=20 ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=0
Ve2   e2 0 dc 0.6 ac 1
XE2p  e2 VDD VDD VDD sg13_hv_pmos w=5u l=0.4u  ng=1 m=20 ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=1
XE2n  e2 0   0   0   sg13_hv_nmos w=5u l=0.45u ng=1 m=20 ad=0.95p pd=5.38u as=0.95p ps=5.38u pre_layout=1
* the schematic's PCells (ng=20)
Ve3   e3 0 dc 0.6 ac 1
XE3   e3 VDD 0 sagrin_esd

.control
pre_set num_threads=1
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi
pre_osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/mosvar.osdi

* --------------------------------------------------------------------------
*  Chip's operating point, then every form at it
* --------------------------------------------------------------------------
op
let op_g1 = v(xchip.g1)
let op_s1 = v(xchip.s1)
let op_x  = v(xchip.xcore.x)
set g1v = "$&op_g1"
set s1v = "$&op_s1"
set xv = "$&op_x"
alter vx dc = op_x
alter vs dc = op_s1
foreach src vg1 vg2 vg3 vg4 vg5 vg6 vg7 vg8 ve1 ve2 ve3
  alter $src dc = op_g1
end
ac lin 1 2.45e9 2.45e9

* --------------------------------------------------------------------------
*  Table
* --------------------------------------------------------------------------
let w = 2*pi*real(frequency)
echo "M1's operating point, an op of the chip's schematic at tt: G1 $g1v V, S1 $s1v V, X $xv V" > forms.txt
echo "M1 at 2.45 GHz: Cgg fF, Re(Z) ohm, form" >> forms.txt
let c_g1 = 1e15*imag(-i(vg1))/w
let r_g1 = real(-1/i(vg1))
echo "  $&c_g1  $&r_g1  signoff's netlist, 50 x ng=1, rfmode=0, pre_layout=0" >> forms.txt
let c_g2 = 1e15*imag(-i(vg2))/w
let r_g2 = real(-1/i(vg2))
echo "  $&c_g2  $&r_g2  per-finger bound, 50 x ng=1, rfmode=0, pre_layout=1" >> forms.txt
let c_g3 = 1e15*imag(-i(vg3))/w
let r_g3 = real(-1/i(vg3))
echo "  $&c_g3  $&r_g3  drawn PCells, 2 x ng=25, rfmode=1" >> forms.txt
let c_g4 = 1e15*imag(-i(vg4))/w
let r_g4 = real(-1/i(vg4))
echo "  $&c_g4  $&r_g4  drawn PCells, 2 x ng=25, rfmode=0, r_gate_m1 before them (the chosen form)" >> forms.txt
let c_g8 = 1e15*imag(-i(vg8))/w
let r_g8 = real(-1/i(vg8))
echo "  $&c_g8  $&r_g8  drawn PCells, 2 x ng=25, rfmode=0, alone" >> forms.txt
let c_g5 = 1e15*imag(-i(vg5))/w
let r_g5 = real(-1/i(vg5))
echo "  $&c_g5  $&r_g5  earlier per finger, 50 x ng=1, rfmode=1, pre_layout=0" >> forms.txt
let c_g6 = 1e15*imag(-i(vg6))/w
let r_g6 = real(-1/i(vg6))
echo "  $&c_g6  $&r_g6  earlier per finger, 50 x ng=1, rfmode=1, pre_layout=1" >> forms.txt
let c_g7 = 1e15*imag(-i(vg7))/w
let r_g7 = real(-1/i(vg7))
echo "  $&c_g7  $&r_g7  units, 10 x ng=5, rfmode=1" >> forms.txt
echo "C_ESD at G1's level, 2.45 GHz: fF, form" >> forms.txt
let c_e1 = 1e15*imag(-i(ve1))/w
echo "  $&c_e1  per finger, pre_layout=0 (signoff's netlist)" >> forms.txt
let c_e2 = 1e15*imag(-i(ve2))/w
echo "  $&c_e2  per finger, pre_layout=1" >> forms.txt
let c_e3 = 1e15*imag(-i(ve3))/w
echo "  $&c_e3  the schematic's PCells, ng=20" >> forms.txt
.endc
.end
