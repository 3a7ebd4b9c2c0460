* noise_diff fixture: the deck's balun and loads, line for line; each
* side's source wired straight to its output, a noisy shunt resistor at
* each output, and two noiseless 1 kohm arms from the outputs to a node
* held by a noisy 100 ohm, which only the common mode reaches. Knobs:
*   rshp, rshn    the noisy shunts (50 ohm)
*   rshpq, rshnq  noiseless shunts beside them (1 Tohm: off)
.param rshp=50 rshn=50 rshpq=1e12 rshnq=1e12

Vs     src 0 dc 0 ac 1
EsrcP  ep 0 src 0 0.5
EsrcN  en 0 src 0 -0.5
RsP    ep p1 50 noisy=0
RsN    en p3 50 noisy=0
VwP    p1 RFOUTP dc 0
VwN    p3 RFOUTN dc 0

RshP   RFOUTP 0 {rshp}
RshPq  RFOUTP 0 {rshpq} noisy=0
RshN   RFOUTN 0 {rshn}
RshNq  RFOUTN 0 {rshnq} noisy=0
RcmP   RFOUTP cm 1k noisy=0
RcmN   RFOUTN cm 1k noisy=0
Rcm    cm 0 100

RloadP RFOUTP 0 50 noisy=0
RloadN RFOUTN 0 50 noisy=0
