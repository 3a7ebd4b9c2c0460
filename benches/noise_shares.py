# ==========================================================================
#  noise_shares.py  Each noise generator's share of F - 1
# ==========================================================================

import math
import os
import re
import sys

LINE = re.compile(r"^(\S.*?)\s*=\s*(\S+)$")
FINGER = re.compile(r"_\d+$")
MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
K_B      = 1.380649e-23     # J/K
T0       = 290.0            # K, noise-figure reference
R_SOURCE = 50.0             # ohm


class NoiseFileError(Exception):
    pass


def read_spectra(text):
    """One noise point's densities"""
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise NoiseFileError(f"line {number} is not 'name = number': {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise NoiseFileError(f"line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseFileError(f"line {number}: {match[1]} = {match[2]} is not a finite density of 0 or more")
        values[match[1].lower()] = value
    if not values:
        raise NoiseFileError("no noise densities: the noise run wrote nothing")
    return values


def device_totals(values):
    """Per-device totals only"""
    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name: values[name] for name in names
            if not any(name != other and name.startswith(other + "_") for other in names)}


# Magic names an extracted block's MOS X0, X1 and so on, so each is counted
# under its block and gate net (core_g1 is every finger of M1).
def gate_nets(cells_text):
    """MOS named by gate net"""
    nets, current = {}, None
    for line in cells_text.splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt" and len(words) > 1:
            current = nets.setdefault(words[1], {})
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and words[0].startswith("x") and len(words) >= 4:
            if len(words) >= 6 and MOS_MODEL.match(words[5]):
                current[words[0]] = words[2]
            else:
                models = [w for w in words[3:] if "=" not in w]
                if models:
                    current[words[0]] = f"{models[-1]}_{words[1]}_{words[2]}"
    return nets


def device_label(name, gates=None):
    """Block and device, fingers merged"""
    parts = name[len("onoise_"):].split(".")
    xs = [part for part in parts if part.startswith("x") and part != "xdut"]
    path = [FINGER.sub("", part[1:]) for part in xs]
    if gates and len(xs) >= 2 and re.fullmatch(r"x\d+", xs[-1]):
        gate = gates.get("sagrin_" + xs[-2][1:], {}).get(xs[-1])
        if gate:
            path[-1] = gate
    return "_".join(path) or parts[-1]


def shares(values, rs=R_SOURCE, t0=T0, gates=None):
    """NF, shares and their sum"""
    for needed in ("inoise_spectrum", "onoise_spectrum"):
        if needed not in values:
            raise NoiseFileError(f"no {needed} in the noise output")
    inoise, onoise = values["inoise_spectrum"], values["onoise_spectrum"]
    if inoise <= 0 or onoise <= 0:
        raise NoiseFileError("the total noise is zero, so there is no gain from the source to the output")
    # The source is noiseless in the run and counts as 4 k T0 R at its EMF.
    # A device's share is (onoise_device / onoise_source)^2.
    source_out_sq = 4 * K_B * t0 * rs * (onoise / inoise) ** 2
    nf_db = 10 * math.log10(1 + inoise ** 2 / (4 * K_B * t0 * rs))
    parts = {}
    for name, density in device_totals(values).items():
        label = device_label(name, gates)
        parts[label] = parts.get(label, 0.0) + density ** 2 / source_out_sq
    return nf_db, parts, 10 * math.log10(1 + sum(parts.values()))


def report(values, floor=1e-3, gates=None, prefix="share_", total="nf_shares_db", rs=R_SOURCE):
    nf_db, parts, nf_sum_db = shares(values, rs=rs, gates=gates)
    if abs(nf_sum_db - nf_db) > 0.02:
        raise NoiseFileError(f"the shares add up to {nf_sum_db:.3f} dB, not the total {nf_db:.3f} dB")
    lines = [f"{prefix}{label} = {share:.5f}" for label, share in sorted(parts.items(), key=lambda item: -item[1]) if share >= floor]
    lines.append(f"{prefix}rest = {sum(share for share in parts.values() if share < floor):.5f}")
    lines.append(f"{total} = {nf_sum_db:.4f}")
    return lines


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "noise_spectra.txt")
    cells = os.path.join(os.path.dirname(os.path.abspath(path)), "cells.spice")
    try:
        with open(path) as handle:
            text = handle.read()
        gates = None
        if os.path.exists(cells):
            with open(cells) as handle:
                gates = gate_nets(handle.read())
        print("\n".join(report(read_spectra(text), gates=gates)))
    except (OSError, NoiseFileError) as error:
        print(f"noise_shares: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
