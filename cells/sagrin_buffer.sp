* ==========================================================================
*  sagrin_buffer.sp  Source follower into the mixer's input
* ==========================================================================
* Hand-written. M3 is written as its layout will be (two PCells of 16
* fingers, like M1's rows) at rfmode=0 and pre_layout=1; its gate resistance
* is a resistor in the top (cells/gate_resistance.params), estimated with
* M2's drawn bar, contacts and strap until the buffer is drawn.
.subckt sagrin_buffer IN OUT ISNK VDD VSS

* --------------------------------------------------------------------------
*  M3, follower, 32 fingers of 5 um x 0.13 um
* --------------------------------------------------------------------------
* gm near 25 mS, 40 ohm out
XM3a VDD IN ISNK VSS sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=0
XM3b VDD IN ISNK VSS sg13_lv_nmos w=80u l=0.13u ng=16 rfmode=0

* C_OUT: 8 ohm at 2.45 GHz
XCOUT ISNK OUT cap_cmim w=73u l=73u

* wire loads, estimates until drawn
XCws ISNK VSS cparasitic c=20f
XCwo OUT  VSS cparasitic c=30f
.ends sagrin_buffer
