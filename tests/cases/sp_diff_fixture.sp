* sp_diff fixture: the deck's four ports (Vp1 on p1, Vp2 on RFOUTP, Vp3 on
* p3, Vp4 on RFOUTN), a matched 6 dB T pad in each half (50/3 ohm arms),
* each half's shunt arm returned to VDD, and VDD to ground through Lbond,
* which the Izv probe drives. The deck's second wire Lbond2 is kept out of
* the circuit by 1 Tohm, so the figures are those of Lbond alone. Knobs:
*   lb    Lbond in the band and stability sweeps (the deck shorts it at
*         2.45 GHz and sets it back to 1 nH for the probe)
*   rshn  the N half's shunt arm, 200/3 ohm as the P half's
.param lb=1n rshn=66.66666666666667

Vp1   p1 0 dc 0 ac 1 portnum 1 z0 50
R1a   p1 pm {50/3}
R2    pm VDD 66.66666666666667
R1b   pm RFOUTP {50/3}
Vp2   RFOUTP 0 dc 0 ac 0 portnum 2 z0 50

Vp3   p3 0 dc 0 ac 0 portnum 3 z0 50
R3a   p3 nm {50/3}
R4    nm VDD {rshn}
R3b   nm RFOUTN {50/3}
Vp4   RFOUTN 0 dc 0 ac 0 portnum 4 z0 50

Lbond VDD 0 {lb}
Lbond2 VDD open2 {lb}
Ropen2 open2 0 1T
Izv   0 VDD dc 0 ac 0
