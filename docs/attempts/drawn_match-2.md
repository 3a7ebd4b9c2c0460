# drawn_match, attempt 2: Cex 10 um with Ld 2.2 nH

Target: as in attempt 1 (drawn_match-1.md).

Design before: attempt 1, Cex 10 um, Ld 1.9 nH, Cd 36 um, nf_penalty
0.2561 dB at tt.

Change tried: Ld 2.2 nH (cells/sagrin.sp's sagrin_ld) with Cd 33 um
(CD_W and the core's Cd line), so the larger tank impedance cuts the shares
of Ld's loss and the buffer, which the ESD's lower input-stage Gm scales up.
Runs as in attempt 1 (a copy of the project, `make extract`, `make params`,
`signoff sim ... sp noise fullcap drawn nfpen --corner tt --samples 0 -j 2`).

Figures at tt, worst pad for S11 (extracted blocks; nfpen on the
schematic):

| Netlist | S11 worst | S21 | NF | NFmin | K |
|---|---|---|---|---|---|
| signoff's | -16.88 dB (80 fF) | 15.14 dB | 1.714 dB | | 16.94 |
| pre_layout=1 bound | -13.10 dB (120 fF) | 14.29 dB | 2.011 dB | 1.821 dB | 16.77 |
| drawn devices | -17.84 dB (80 fF) | 15.14 dB | 1.784 dB | 1.683 dB | 16.10 |

nf_penalty 0.2382 dB: met. NF on the drawn devices 0.101 dB above NFmin:
missed. The sp analysis's noise parameters on the drawn devices (the nfmin
deck with Sopt printed, run by hand in the drawn bench's folder) put the
optimum source at 67.0 - j19.3 ohm at the board port, Rn 12.3 ohm: the 50
ohm source sits below the optimum resistance.

Result: the penalty is met, the noise match is not. Not adopted.
