Sagrin sp_diff: four-port S-parameters and supply impedance, differential chip
* ==========================================================================
*  sp_diff.sp  Four-port S-parameters and supply impedance, differential
* ==========================================================================
* Ports 1 RFINP's side, 2 RFOUTP, 3 RFINN's side, 4 RFOUTN, each 50 ohm.
* The deck writes the full S matrix of each sweep; benches/mixed_mode.py
* turns it into the differential and common modes and prints the figures.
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
*  Board, pads and ports, each side as the single-ended chip's
* --------------------------------------------------------------------------
Vp1    p1 0 dc 0 ac 1 portnum 1 z0 50
CdcbP  p1 gp 10p
XLgP   gp RFINP coil l={lg_esd} q={qlg}
CpadP  RFINP 0 {cpad}
Vp3    p3 0 dc 0 ac 0 portnum 3 z0 50
CdcbN  p3 gn 10p
XLgN   gn RFINN coil l={lg_esd} q={qlg}
CpadN  RFINN 0 {cpad}

XDUT   RFINP RFINN RFOUTP RFOUTN IREF VDD 0 sagrin_diff

CloadP RFOUTP 0 {cload}
Vp2    RFOUTP 0 dc 0 ac 0 portnum 2 z0 50
CloadN RFOUTN 0 {cload}
Vp4    RFOUTN 0 dc 0 ac 0 portnum 4 z0 50
* supply impedance probe, off in .sp
Izv    0 VDD dc 0 ac 0

.control
set numdgt=12
set wr_singlescale
set wr_vecnames
* --------------------------------------------------------------------------
*  The band, its curve and 0.1 to 10 GHz
* --------------------------------------------------------------------------
sp lin 11 2.40e9 2.50e9
wrdata sp_band.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 81 1.5e9 3.5e9
wrdata sp_curve4.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp dec 40 0.1e9 10e9
wrdata sp_stab.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* --------------------------------------------------------------------------
*  2.45 GHz with the bond wires shorted
* --------------------------------------------------------------------------
* Only the common mode draws current through the wires. The file is
* written only if both wires were really shorted.
alter lbond 1e-15
alter lbond2 1e-15
sp lin 1 2.45e9 2.45e9
let lb_short = @lbond[inductance] + @lbond2[inductance]
if lb_short lt 1e-12
  wrdata sp_nobond.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
end
alter lbond 1e-9
alter lbond2 1e-9

* --------------------------------------------------------------------------
*  |Z(VDD)| behind the bond wires, ports terminated
* --------------------------------------------------------------------------
alter vp1 ac = 0
alter izv ac = 1
save VDD
ac dec 40 0.1e9 10e9
let zvdd = mag(v(VDD))
let zvdd_max = vecmax(zvdd)
* a probe that drove nothing gives 0, so no file
if zvdd_max gt 0
  wrdata zvdd.txt zvdd
end
.endc
.end
