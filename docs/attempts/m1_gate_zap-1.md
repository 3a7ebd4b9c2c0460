# m1_gate_zap, attempt 1 of 3: wider ESD diodes

Row: M1's peak gate voltage under a 2 kV HBM zap on RFIN, at most 3.2 V
(0.8 of an estimated 4.0 V pulsed thin-oxide breakdown).

Design before: 100 um hv PMOS and NMOS diodes, 6 mm and then 10 mm clamp
NMOS. Figures (`zapin`, PS, ss_hot, schematic with single rfmode
instances): 6 mm clamp 5.20 V; 10 mm clamp 4.76 V.

Change tried: 150 um and 200 um of ESD PMOS with the 10 mm clamp.
Result: 4.40 V and 4.26 V at ss_hot, for 18 and 37 fF more at G1, past
what the match's ceiling of Re{Zi1'} can absorb (about 58 ohm; 52.6 ohm
with a 120 fF pad). Not adopted; the 10 mm clamp was kept.
