#!/usr/bin/env python3
# ==========================================================================
#  mixed_mode.py  Mixed-mode figures from the four-port S-parameters
# ==========================================================================
# Single-ended ports: 1 RFINP's side, 2 RFOUTP, 3 RFINN's side, 4 RFOUTN,
# each 50 ohm. Mixed-mode port 1 pairs ports 1 and 3, port 2 pairs 2 and 4.
# Waves ad = (aP - aN)/sqrt(2), ac = (aP + aN)/sqrt(2), so the differential
# port sees 100 ohm and the common port 25 ohm, and for mixed-mode ports
# i, j (P the port on RFINP's or RFOUTP's side, N the other):
#   Sdd_ij = (S_PiPj - S_PiNj - S_NiPj + S_NiNj)/2
#   Scc_ij = (S_PiPj + S_PiNj + S_NiPj + S_NiNj)/2
#   Sdc_ij = (S_PiPj + S_PiNj - S_NiPj - S_NiNj)/2   differential out, common in
#   Scd_ij = (S_PiPj - S_PiNj + S_NiPj - S_NiNj)/2   common out, differential in

import cmath
import math
import os
import sys

# Files of benches/sp_diff.sp
BAND_FILE   = "sp_band.txt"     # 2.40 to 2.50 GHz
STAB_FILE   = "sp_stab.txt"     # 0.1 to 10 GHz
CURVE_FILE  = "sp_curve4.txt"   # 1.5 to 3.5 GHz
NOBOND_FILE = "sp_nobond.txt"   # 2.45 GHz, bond wire shorted
ZVDD_FILE   = "zvdd.txt"        # |Z(VDD)|, 0.1 to 10 GHz
CURVES_OUT  = "sp_curves.txt"   # Sdd11, Sdd21 curves for the datasheet

F_CARRIER = 2.45e9              # Hz
BAND      = (2.40e9, 2.50e9)    # Hz
STAB      = (0.1e9, 10e9)       # Hz
F_TOL     = 1e3                 # Hz, a written frequency's rounding

# Below this a conversion or a gain is numerical zero
FLOOR_DB = -200.0

PORTS = range(1, 5)
PAIRS = ((1, 3), (2, 4))        # (P, N) of mixed-mode ports 1 and 2
NAMES = [f"S_{i}_{j}" for i in PORTS for j in PORTS]


class MixedModeError(Exception):
    """Missing or garbled input"""


# --------------------------------------------------------------------------
#  Files
# --------------------------------------------------------------------------
def read_table(text, what, vectors):
    """wrdata with one scale and names: returns (freqs, rows of values)"""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MixedModeError(f"{what} is empty")
    head = [w.lower() for w in lines[0]]
    if not head or head[0] != "frequency" or head[1:] != [n.lower() for n in vectors]:
        raise MixedModeError(f"{what}: the header is not 'frequency' and "
                             f"{' '.join(vectors[:4])}{' ...' if len(vectors) > 4 else ''}")
    if len(lines) < 2:
        raise MixedModeError(f"{what} holds no data rows")
    freqs, rows = [], []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(head):
            raise MixedModeError(f"{what}: line {number} has {len(words)} numbers, not {len(head)}")
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise MixedModeError(f"{what}: line {number} holds a word that is not a number") from None
        if not all(math.isfinite(v) for v in values):
            raise MixedModeError(f"{what}: line {number} holds a value that is not finite")
        if freqs and values[0] <= freqs[-1]:
            raise MixedModeError(f"{what}: line {number}: the frequency does not rise")
        freqs.append(values[0])
        rows.append(values[1:])
    return freqs, rows


def read_sweep(text, what):
    """Four-port S: returns (freqs, [S as {(i, j): complex}])"""
    # wrdata writes a complex vector's real and imaginary parts under its name twice
    freqs, rows = read_table(text, what, [n for n in NAMES for _ in (0, 1)])
    sweep = []
    for row in rows:
        sweep.append({(i, j): complex(row[2 * k], row[2 * k + 1])
                      for k, (i, j) in enumerate((i, j) for i in PORTS for j in PORTS)})
    return freqs, sweep


def read_file(folder, name, reader=read_sweep, *args):
    path = os.path.join(folder, name)
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as e:
        raise MixedModeError(f"{path} can't be read: {e.strerror}") from None
    return reader(text, path, *args)


def check_span(freqs, span, what):
    """The sweep runs from span[0] to span[1]"""
    if abs(freqs[0] - span[0]) > F_TOL or abs(freqs[-1] - span[1]) > F_TOL:
        raise MixedModeError(f"{what} runs from {freqs[0]:.6g} to {freqs[-1]:.6g} Hz, "
                             f"not {span[0]:.6g} to {span[1]:.6g} Hz")


def index_at(freqs, f, what):
    at = [k for k, v in enumerate(freqs) if abs(v - f) <= F_TOL]
    if len(at) != 1:
        raise MixedModeError(f"{what} holds no point at {f:.6g} Hz")
    return at[0]


# --------------------------------------------------------------------------
#  Conversion
# --------------------------------------------------------------------------
def mixed_mode(s):
    """{(i, j): complex} to {'dd'|'cc'|'dc'|'cd': {(i, j): complex}}, i, j in 1, 2"""
    out = {m: {} for m in ("dd", "cc", "dc", "cd")}
    for i, (pi, ni) in enumerate(PAIRS, 1):
        for j, (pj, nj) in enumerate(PAIRS, 1):
            pp, pn, np_, nn = s[pi, pj], s[pi, nj], s[ni, pj], s[ni, nj]
            out["dd"][i, j] = (pp - pn - np_ + nn) / 2
            out["cc"][i, j] = (pp + pn + np_ + nn) / 2
            out["dc"][i, j] = (pp + pn - np_ - nn) / 2
            out["cd"][i, j] = (pp - pn + np_ - nn) / 2
    return out


def db(x):
    """20 log10 |x|, FLOOR_DB at zero"""
    m = abs(x)
    return max(20 * math.log10(m), FLOOR_DB) if m > 0 else FLOOR_DB


def k_mu(t, what="two-port"):
    """Rollett K and Edwards-Sinsky mu of {(i, j): complex}, i, j in 1, 2"""
    s11, s12, s21, s22 = t[1, 1], t[1, 2], t[2, 1], t[2, 2]
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    if loop == 0:
        raise MixedModeError(f"{what}: S12*S21 is zero, so K is not defined")
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
    mu = (1 - abs(s11) ** 2) / (abs(s22 - delta * s11.conjugate()) + loop)
    return k, mu


def least(values, freqs):
    """Least value and its frequency"""
    if not values:
        raise MixedModeError("nothing to take the least of")
    k = min(range(len(values)), key=lambda n: values[n])
    return values[k], freqs[k]


def most(values, freqs):
    """Highest value and its frequency"""
    if not values:
        raise MixedModeError("nothing to take the highest of")
    k = max(range(len(values)), key=lambda n: values[n])
    return values[k], freqs[k]


def imbalance(s):
    """The halves' gains S21 and S43: (dB, degrees)"""
    if s[2, 1] == 0 or s[4, 3] == 0:
        raise MixedModeError("a half has no gain (S21 or S43 is zero): no imbalance")
    gain = abs(db(s[2, 1]) - db(s[4, 3]))
    phase = math.degrees(cmath.phase(s[2, 1] / s[4, 3]))
    return gain, abs(phase)


# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
def figures(folder):
    """Every printed figure, in order"""
    fb, band = read_file(folder, BAND_FILE)
    check_span(fb, BAND, BAND_FILE)
    fs, stab = read_file(folder, STAB_FILE)
    check_span(fs, STAB, STAB_FILE)
    fn, nobond = read_file(folder, NOBOND_FILE)
    if len(fn) != 1:
        raise MixedModeError(f"{NOBOND_FILE} holds {len(fn)} points, not one")
    index_at(fn, F_CARRIER, NOBOND_FILE)
    fz, zvdd = read_file(folder, ZVDD_FILE, read_table, ["zvdd"])
    check_span(fz, STAB, ZVDD_FILE)

    k0 = index_at(fb, F_CARRIER, BAND_FILE)
    mm_band = [mixed_mode(s) for s in band]
    mm_stab = [mixed_mode(s) for s in stab]
    mm0 = mm_band[k0]
    out = {}
    out["s11_max_db"] = most([db(m["dd"][1, 1]) for m in mm_band], fb)[0]
    out["s11_db"] = db(mm0["dd"][1, 1])
    out["s21_db"] = db(mm0["dd"][2, 1])
    out["s21_min_db"] = least([db(m["dd"][2, 1]) for m in mm_band], fb)[0]
    out["s22_db"] = db(mm0["dd"][2, 2])
    dd = [k_mu(m["dd"], f"Sdd at {f:.6g} Hz") for m, f in zip(mm_stab, fs)]
    cc = [k_mu(m["cc"], f"Scc at {f:.6g} Hz") for m, f in zip(mm_stab, fs)]
    out["kmin"] = least([k for k, _ in dd], fs)[0]
    out["mu_min"] = least([mu for _, mu in dd], fs)[0]
    out["kcm_min"] = least([k for k, _ in cc], fs)[0]
    out["mucm_min"] = least([mu for _, mu in cc], fs)[0]
    out["scc21_db"] = db(mm0["cc"][2, 1])
    out["scc21_nobond_db"] = db(mixed_mode(nobond[0])["cc"][2, 1])
    out["scc21_bond_delta_db"] = abs(out["scc21_db"] - out["scc21_nobond_db"])
    out["sdd21_nobond_db"] = db(mixed_mode(nobond[0])["dd"][2, 1])
    zmax = most([row[0] for row in zvdd], fz)[0]
    if zmax <= 0:
        raise MixedModeError(f"{ZVDD_FILE}: |Z(VDD)| is 0 everywhere, so the probe drove nothing")
    out["zvdd_max_ohm"] = zmax
    # In the common mode each half draws its current through the one VDD pin
    out["zvdd_cm_ohm"] = 2 * zmax
    out["gain_imbalance_db"], out["phase_imbalance_deg"] = imbalance(band[k0])
    out["sdc21_db"] = db(mm0["dc"][2, 1])
    out["scd21_db"] = db(mm0["cd"][2, 1])
    # Worst conversion of any entry over the band
    out["conversion_max_db"] = max(db(v) for m in mm_band for mode in ("dc", "cd")
                                   for v in m[mode].values())
    return out


def curves(folder):
    """Sdd11 and Sdd21 in dB, sp.sp's curve file"""
    fc, sweep = read_file(folder, CURVE_FILE)
    rows = [" frequency            s11_curve_db         s21_curve_db"]
    for f, s in zip(fc, sweep):
        m = mixed_mode(s)["dd"]
        rows.append(f" {f:.12e} {db(m[1, 1]):.12e} {db(m[2, 1]):.12e}")
    return "\n".join(rows) + "\n"


def main(argv=None, env=os.environ):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else env.get("SIGNOFF_DIR")
    if not folder:
        print("mixed_mode: error: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 1
    try:
        out = figures(folder)
        text = curves(folder)
    except MixedModeError as e:
        print(f"mixed_mode: error: {e}", file=sys.stderr)
        return 1
    with open(os.path.join(folder, CURVES_OUT), "w") as fh:
        fh.write(text)
    for name, value in out.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
