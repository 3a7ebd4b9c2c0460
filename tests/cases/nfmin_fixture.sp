* nfmin fixture at 290 K: a matched 50 ohm T pad of loss 4 (6.02 dB), its
* input behind a series 50 ohm reactance at 2.45 GHz (3.248 nH). NFmin is
* the pad's loss; NF at the 50 ohm port is higher. Rbond stands apart and
* gives the deck the circuit's temperature.
.temp 16.85
Vt    t     0 0
Rbond t     0 1
Vp1   p1    0 dc 0 ac 1 portnum 1 z0 50
Lx    p1    a 3.2481n
R1    a     m 16.6666667
R2    m     0 66.6666667
R3    m     RFOUT 16.6666667
Vp2   RFOUT 0 dc 0 ac 0 portnum 2 z0 50
