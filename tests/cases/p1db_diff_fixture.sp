* p1db_diff fixture: RFOUTP - RFOUTN is a tone whose gain over the total
* available power falls with the deck's ptone_dbm (set by its alterparam
* steps): g0 dB up to pa dBm, g0 - d1 from there up to pb, g0 - d2 beyond.
* P carries two thirds of it, N a third in antiphase, so neither output
* alone nor their sum reads the gain. The tone's phase moves with the drop
* (AM-PM), which must not change the gain read. abort=1 stops the
* transient part-way at the step at pbad.
.param g0=15 pa=-21 pb=-19 d1=0.3 d2=1.3
.param gfix={ptone_dbm <= pa ? g0 : ptone_dbm <= pb ? g0 - d1 : g0 - d2}
* half the differential EMF of the available power into 100 ohm:
* P = (V/2)^2/(2*100)
.param vhalf={sqrt(2*100*1e-3*10**(ptone_dbm/10))}
.param aout={vhalf*10**(gfix/20)} phout={0.2*(g0 - gfix)}
Boutp RFOUTP 0 V = {2*aout/3}*sin(2*3.141592653589793*{ftone}*(time-{ton}) + {phout})
Boutn RFOUTN 0 V = {-aout/3}*sin(2*3.141592653589793*{ftone}*(time-{ton}) + {phout})
Routp RFOUTP 0 50
Routn RFOUTN 0 50

* a node that runs away (C dv/dt = 1 mA/V^2 v^2) from 2 ns when this step
* is the one at pbad and abort=1: that transient stops part-way
.param abort=0 pbad=-19
.param kick={abort*(ptone_dbm > pbad - 0.5 && ptone_dbm < pbad + 0.5 ? 1 : 0)}
Vkick kick 0 PWL(0 0 2n 0 2.1n {kick})
Rkick kick run 1k
Crun  run 0 1p
Brun  0 run I = 1m*v(run)*v(run)
