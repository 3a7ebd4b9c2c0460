* nfmin fixture at 85 C: the matched T pad of loss 4 alone between the
* ports. Rbond stands apart and gives the deck the circuit's temperature.
.temp 85
Vt    t     0 0
Rbond t     0 1
Vp1   p1    0 dc 0 ac 1 portnum 1 z0 50
R1    p1    m 16.6666667
R2    m     0 66.6666667
R3    m     RFOUT 16.6666667
Vp2   RFOUT 0 dc 0 ac 0 portnum 2 z0 50
