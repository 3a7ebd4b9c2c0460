* sagrin_decap_block fixture: one series R and C in place of the decap,
* probed as the deck probes VDD, with an optional shunt C from VDD to VSS.
* abort=1 leaves node nab with no DC solution (1 kohm fed 1 mA*(1 + v^2)),
* so the operating point before the AC run fails.
.param rs=1.5 cs=177.5p cp=0 abort=0
Vdd   VDD 0 DC {vdd} AC 1
Rs    VDD nb {rs}
Cs    nb 0 {cs}
Cp    VDD 0 {cp}
Bab   0 nab I = {abort}*1m*(1 + v(nab)*v(nab))
Rab   nab 0 1k
