# drawn_match, attempt 1: Cex 10 um

Target: the input match centred on the drawn devices (signoff's extracted
netlist with each device's fingers merged back into the schematic's
instances at pre_layout=1), with S11 at or below -12 dB on it at every
corner and pad, at or below -10 dB on signoff's netlist and on the
per-finger pre_layout=1 bound, NF within 0.1 dB of NFmin at tt on the
drawn devices, and nf_penalty at or below 0.25 dB at tt.

Design before: M1 as two PCells of ng=25 at rfmode=0, Cex 8 um (97 fF),
Ld 1.9 nH, Cd 36 um. sizing/match.py centred on the drawn devices stopped:
Re{Zi1'} has a ceiling of 47.9 ohm at Ls 3.25 nH with C_P 218 fF (C_ESD
98.0 fF on the drawn devices, pad 100 fF, route 20 fF). With Cex 9 um the
ceiling is 49.1 ohm at 3.38 nH, still no root (copies of the project with
the core's Cex line and the extracted Cex instance changed, `python3
sizing/match.py --extracted build/extracted`, extracted netlists).

Change tried: Cex 10 um (152 fF), layout redrawn (CEX_W), Ld and Cd kept.
Runs: a copy of the project with CEX_W and the core's Cex line changed,
`make extract`, `make params`, then `signoff sim signoff/sagrin.toml sp
noise fullcap drawn nfpen --corner tt --samples 0 -j 2`.

Figures at tt, worst pad for S11 (sp and noise on signoff's netlist,
fullcap on the pre_layout=1 bound, drawn on the drawn devices, all from the
extracted blocks; nfpen on the schematic):

| Netlist | S11 worst | S21 | NF | NFmin | K |
|---|---|---|---|---|---|
| signoff's | -17.03 dB (80 fF) | 13.97 dB | 1.806 dB | | 18.72 |
| pre_layout=1 bound | -13.04 dB (120 fF) | 13.12 dB | 2.116 dB | 1.927 dB | 18.66 |
| drawn devices | -18.18 dB (80 fF) | 13.98 dB | 1.877 dB | 1.779 dB | 18.03 |

nf_penalty 0.2561 dB (nfpen at tt, schematic): missed. NF on the drawn
devices 0.098 dB above NFmin, inside 0.1 dB by little. Ls 3.018 nH, L_G
8.749 nH.

Result: the match has a root and every S11 target holds at tt, but the
penalty misses: the larger Cex lowers the input stage's fT, so M1's share
and every later share grow. Not adopted.
