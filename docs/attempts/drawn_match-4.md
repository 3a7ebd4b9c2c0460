# drawn_match, attempt 4: Cex 11 um, Ld 2.2 nH, Cd 33.3 um (adopted)

Target: as in attempt 1 (drawn_match-1.md).

Design before: attempt 3, Cex 11 um, Ld 2.2 nH, Cd 33 um, the tank peaking
at 2.475 GHz and nf_penalty 0.2432 dB.

Change tried: Cd 33.3 um, which centres the S21 peak on 2.45 GHz (S21
15.55, 15.63 and 15.49 dB at 2.425, 2.45 and 2.475 GHz). Beside it, Ld
2.3 nH with Cd 32.4 um. Runs as in attempt 1.

Figures at tt, worst pad for S11 (extracted blocks; nfpen on the
schematic):

| Ld, Cd | S11 drawn | S11 signoff's | S11 bound | S21 drawn | NF drawn | NFmin drawn | nf_penalty |
|---|---|---|---|---|---|---|---|
| 2.2 nH, 33.3 um | -19.12 dB | -18.31 dB | -14.15 dB | 15.68 dB | 1.678 dB | 1.614 dB | 0.2317 dB |
| 2.3 nH, 32.4 um | -18.92 dB | -18.19 dB | -14.15 dB | 16.03 dB | 1.657 dB | 1.592 dB | 0.2273 dB |

Result: 2.2 nH with Cd 33.3 um is adopted: the penalty 0.018 dB inside
0.25 dB, NF 0.064 dB above NFmin, and S21 inside the architecture's 14 to
16 dB at tt, which 2.3 nH leaves. The figures of the adopted design at every
corner are in the design notes (section "The match centred on the drawn
devices") with the runs that made them.
