* sagrin_bias2_block fixture: known currents in place of the bias block.
*   IREF: {ir} drawn through the deck's rref from 1.0 V
*   ISNKP, ISNKN: {ip} and {in} drawn through the deck's rfol from {vfol}
*   G1P, G1N, G2: fixed levels
* abort=1 leaves node nab with no DC solution (1 kohm fed 1 mA*(1 + v^2)),
* so the operating point fails.
.param ir=200u ip=2.1m in=1.9m abort=0
Vn    nref 0 1.0
Rr    nref IREF {rref}
Ii    IREF 0 {ir}
Vsfol sfol 0 {vfol}
RfP   sfol ISNKP {rfol}
IP    ISNKP 0 {ip}
RfN   sfol ISNKN {rfol}
IN    ISNKN 0 {in}
Vg1p  G1P 0 0.61
Vg1n  G1N 0 0.59
Vg2   G2 0 1.2

Bab   0 nab I = {abort}*1m*(1 + v(nab)*v(nab))
Rab   nab 0 1k
