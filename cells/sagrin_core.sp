* ==========================================================================
*  sagrin_core.sp  Degenerated cascode, devices as drawn
* ==========================================================================
* Hand-written. Each RF device is its drawn PCells (count, ng and width of
* layout/sagrin_core.py) at rfmode=0 and pre_layout=1, so its capacitance is
* the kit's model of the drawn device. Its gate resistance is the drawn one,
* read from the GDS by layout/gate_resistance.py, a resistor in the top
* (cells/gate_resistance.params). The form drops the kit's non-quasi-static
* channel and RF charge terms (rfmode=1 only): M1's Cgg is 6% under the
* same PCells at rfmode=1, whose 40 ohm of rgo each no drawn gate has.
.subckt sagrin_core G1 S1 G2 D2 VDD VSS

* --------------------------------------------------------------------------
*  M1, 25 units of MB's 3 um x 0.18 um finger pair
* --------------------------------------------------------------------------
* two rows of 25 fingers; 5 units over 20 make up Vds and Ls's drop
XM1a X G1 S1 VSS sg13_lv_nmos w=75u l=0.18u ng=25 rfmode=0
XM1b X G1 S1 VSS sg13_lv_nmos w=75u l=0.18u ng=25 rfmode=0

* --------------------------------------------------------------------------
*  M2, cascode, 24 fingers of 5 um x 0.13 um
* --------------------------------------------------------------------------
* one row, as wide as M1, Miller gain near 1
XM2 D2 G2 X VSS sg13_lv_nmos w=120u l=0.13u ng=24 rfmode=0

* --------------------------------------------------------------------------
*  Capacitors
* --------------------------------------------------------------------------
* Cex: 180 fF, Re{Zi1'} reaches 50 ohm on the drawn devices
XCex G1 S1 cap_cmim w=11u l=11u

* Cd: tunes 2.2 nH to 2.45 GHz
XCd D2 VDD cap_cmim w=33.3u l=33.3u
.ends sagrin_core
