# drawn_match, attempt 3: Cex 11 um and 12 um with Ld 2.2 nH

Target: as in attempt 1 (drawn_match-1.md).

Design before: attempt 2, Cex 10 um, Ld 2.2 nH, Cd 33 um: NF 0.101 dB above
NFmin on the drawn devices at tt.

Change tried: Cex 11 um (183 fF) and 12 um (218 fF), Ld 2.2 nH and Cd
33 um kept. A larger Cex lowers the optimum source resistance toward the
50 ohm that the match presents. Runs as in attempt 1.

Figures at tt, worst pad for S11 (extracted blocks; nfpen on the
schematic):

| Cex | S11 drawn | S11 signoff's | S11 bound | NF drawn | NFmin drawn | NF - NFmin | nf_penalty |
|---|---|---|---|---|---|---|---|
| 11 um | -18.49 dB | -17.68 dB | -13.81 dB | 1.740 dB | 1.661 dB | 0.079 dB | 0.2432 dB |
| 12 um | -18.96 dB | -18.22 dB | -14.44 dB | 1.774 dB | 1.700 dB | 0.074 dB | 0.2503 dB |

S21 on the drawn devices 15.37 dB (11 um) and 15.26 dB (12 um). The S21
curve peaked at 2.475 GHz, not 2.45 GHz: Cd 33 um leaves the 2.2 nH tank
tuned high. With Cex 11 um the same blocks read, at ss_hot, S11 -18.65 dB
on the drawn devices, -12.15 dB on the bound (120 fF) and -18.0 dB on
signoff's netlist, and at ff_cold -17.02, -16.21 and -15.55 dB.

Result: Cex 11 um meets every target at tt, with 0.007 dB left on the
penalty; 12 um misses the penalty. Not adopted as it stands: the tank is
retuned in attempt 4.
