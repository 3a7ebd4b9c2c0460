* The cells of bench model
* sagrin_esd, extracted by Magic
.subckt sagrin_esd RFIN VDD VSS
.ends
* sagrin_core, extracted by Magic
.subckt sagrin_core G1 S1 G2 D2 VDD VSS
.ends
* sagrin_clamp, extracted by the project
* sagrin_clamp
.subckt sagrin_clamp VDD VSS
.ends
* sagrin_buffer
.subckt sagrin_buffer IN OUT ISNK VDD VSS
.ends
