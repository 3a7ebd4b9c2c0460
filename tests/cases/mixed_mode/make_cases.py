#!/usr/bin/env python3
# ==========================================================================
#  make_cases.py  Types out the mixed-mode test cases as sp_diff writes them
# ==========================================================================
# Each case is a table of single-ended entries; the mixed-mode answers are
# worked by hand in tests/test_mixed_mode.py. Run from this folder.

import cmath
import math
import os

HERE = os.path.dirname(os.path.abspath(__file__))
NAMES = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]


def four_port(s11=0.2, s13=0.1, s21=2.75, s23=-2.25, s41=None, s43=None,
              s12=0.03, s14=0.02, s22=0.25, s24=0.05, s33=None):
    """Ports 1 RFINP's side, 2 RFOUTP, 3 RFINN's side, 4 RFOUTN; the N
    half mirrors the P half unless told"""
    s41 = s23 if s41 is None else s41
    s43 = s21 if s43 is None else s43
    s33 = s11 if s33 is None else s33
    return {
        (1, 1): s11, (1, 2): s12, (1, 3): s13, (1, 4): s14,
        (2, 1): s21, (2, 2): s22, (2, 3): s23, (2, 4): s24,
        (3, 1): s13, (3, 2): s14, (3, 3): s33, (3, 4): s12,
        (4, 1): s41, (4, 2): s24, (4, 3): s43, (4, 4): s22,
    }


def sweep_text(rows):
    head = " frequency " + " ".join(f"{n} {n}" for n in NAMES)
    lines = [head]
    for f, s in rows:
        values = []
        for n in NAMES:
            i, j = int(n[2]), int(n[4])
            v = complex(s[i, j])
            values += [v.real, v.imag]
        lines.append(" " + " ".join(f"{x:.12e}" for x in [f] + values))
    return "\n".join(lines) + "\n"


def zvdd_text(rows):
    return "\n".join([" frequency zvdd"] + [f" {f:.12e} {z:.12e}" for f, z in rows]) + "\n"


def write(case, name, text):
    os.makedirs(os.path.join(HERE, case), exist_ok=True)
    with open(os.path.join(HERE, case, name), "w") as fh:
        fh.write(text)


# Balanced: worst S11 and least S21 at 2.50 GHz, least K and mu at 10 GHz
write("balanced", "sp_band.txt", sweep_text([
    (2.40e9, four_port()), (2.45e9, four_port()),
    (2.50e9, four_port(s11=0.25, s21=2.5))]))
write("balanced", "sp_stab.txt", sweep_text([
    (0.1e9, four_port()), (10e9, four_port(s12=0.06, s14=0.04))]))
write("balanced", "sp_nobond.txt", sweep_text([(2.45e9, four_port(s21=2.76))]))
write("balanced", "sp_curve4.txt", sweep_text([(1.5e9, four_port()), (3.5e9, four_port(s21=2.5))]))
write("balanced", "zvdd.txt", zvdd_text([(0.1e9, 0.5), (10e9, 2.0)]))

# Asymmetric: the N half's gain 2.5 at -20 degrees; the worst ends the
# other way round
S43 = cmath.rect(2.5, math.radians(-20))
write("asymmetric", "sp_band.txt", sweep_text([
    (2.40e9, four_port(s11=0.25, s21=2.5, s43=S43)), (2.45e9, four_port(s43=S43)),
    (2.50e9, four_port(s43=S43))]))
write("asymmetric", "sp_stab.txt", sweep_text([
    (0.1e9, four_port(s12=0.06, s14=0.04, s43=S43)), (10e9, four_port(s43=S43))]))
write("asymmetric", "sp_nobond.txt", sweep_text([(2.45e9, four_port(s21=2.70, s43=S43))]))
write("asymmetric", "sp_curve4.txt", sweep_text([(1.5e9, four_port(s43=S43)),
                                                 (3.5e9, four_port(s43=S43))]))
write("asymmetric", "zvdd.txt", zvdd_text([(0.1e9, 3.0), (10e9, 1.0)]))
