#!/usr/bin/env python3
# ==========================================================================
#  fullcap.py  RF rows with the kit's full device capacitance
# ==========================================================================

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import match  # noqa: E402  (the `name = value` reader)
import model  # noqa: E402  (decks on the corner's netlist)

# Pad capacitance moved 20% either way, as in the s11 row
PAD_FACTORS = (0.8, 1.0, 1.2)
SP_FIGURES = ("s11_max_db", "s21_db", "kmin", "mu_min")
CIN_FIGURES = ("cg1_ff", "cesd_ff")

# signoff's extraction writes pre_layout=0 on each MOS it simulates finger
# by finger; 1 restores the kit's overlap and fringe terms (lov, dlq, cfrw).
PRE_LAYOUT_0 = re.compile(r"(?<![\w.])(pre_layout\s*=\s*)0(?![\w.])", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


class FullCapError(Exception):
    """Missing input or failed run"""


# --------------------------------------------------------------------------
#  Netlist with pre_layout=1
# --------------------------------------------------------------------------
def full_capacitance(netlist_text):
    """Returns (netlist, {cell: MOS restored})"""
    out, counts, cell = [], {}, None
    for line in netlist_text.splitlines():
        m = SUBCKT.match(line)
        if m:
            cell = m.group(1)
        elif ENDS.match(line):
            cell = None
        if line.lstrip().startswith("*"):
            out.append(line)
            continue
        line, n = PRE_LAYOUT_0.subn(r"\g<1>1", line)
        if n:
            if cell is None:
                raise FullCapError(f"pre_layout=0 outside a subcircuit: {line.strip()!r}")
            counts[cell] = counts.get(cell, 0) + n
        out.append(line)
    if not counts:
        raise FullCapError("the netlist holds no MOS at pre_layout=0: it is not signoff's "
                           "extracted netlist, so there is nothing to restore")
    return "\n".join(out) + "\n", counts


def worst_s11(s11_by_pad):
    """Highest S11 and its pad"""
    if not s11_by_pad:
        raise FullCapError("no S11 to take the worst of")
    pad = max(s11_by_pad, key=lambda c: s11_by_pad[c])
    return s11_by_pad[pad], pad


def netlist_line(path, counts, origin):
    restored = ", ".join(f"{c.removeprefix('sagrin_')} {n}" for c, n in sorted(counts.items()))
    return (f"netlist: {os.path.basename(path)}, signoff's netlist "
            f"({model.describe_netlist(origin)}) with pre_layout=1 restored on "
            f"{sum(counts.values())} MOS ({restored})")


# --------------------------------------------------------------------------
#  Runs
# --------------------------------------------------------------------------
def run_deck(name, deck_path, header, netlist, top_text, rdir, figures, params):
    deck = model.transistor_deck(match.read_text(os.path.join(ROOT, deck_path), deck_path),
                                 deck_path, header, netlist, top_text, params)
    with open(os.path.join(rdir, f"{name}.sp"), "w") as fh:
        fh.write(deck)
    log = model.run_tool(["ngspice", "-b", f"{name}.sp"], rdir,
                         os.path.join(rdir, f"{name}.log"), deck_path)
    return match.read_figures(log, figures, f"{deck_path} ({name})")


def run(env=os.environ):
    header, netlist, rdir, text, origin, cpad = model.corner_inputs(
        env, "fullcap", ("SIGNOFF_CPAD",))
    cpad = match.spice_number(cpad, "SIGNOFF_CPAD")
    full, counts = full_capacitance(text)
    full_path = os.path.join(rdir, "fullcap.spice")
    with open(full_path, "w") as fh:
        fh.write(full)
    top_text = match.read_text(os.path.join(ROOT, "cells", "sagrin.sp"), "cells/sagrin.sp")

    # sp at each pad
    sp = {}
    for factor in PAD_FACTORS:
        name = f"sp_cpad{round(100 * factor)}"
        sp[factor * cpad] = run_deck(name, "benches/sp.sp", header, full_path, top_text, rdir,
                                     SP_FIGURES, {"cpad": factor * cpad})
    noise = run_deck("noise", "benches/noise.sp", header, full_path, top_text, rdir,
                     ("nf_db",), None)

    # Input capacitances on both netlists
    cin = {}
    for which, path in (("extracted", netlist), ("full", full_path)):
        cin[which] = run_deck(f"cin_{which}", "benches/cin.sp", header, path, top_text, rdir,
                              CIN_FIGURES, None)
    return dict(path=full_path, counts=counts, origin=origin, cpad=cpad, sp=sp, noise=noise,
                cin=cin)


def main(env=os.environ):
    try:
        res = run(env)
        s11, pad = worst_s11({c: v["s11_max_db"] for c, v in res["sp"].items()})
    except (FullCapError, model.BenchError, match.SizingError) as e:
        print(f"fullcap: error: {e}", file=sys.stderr)
        return 1
    nominal = res["sp"][res["cpad"] * 1.0]
    print(netlist_line(res["path"], res["counts"], res["origin"]))
    for c, v in sorted(res["sp"].items()):
        print(f"s11_max_db_cpad{round(c * 1e15)}f = {v['s11_max_db']:.4f}")
    print(f"s11_max_db = {s11:.4f}")
    print(f"s11_worst_cpad_ff = {pad * 1e15:.1f}")
    for name in ("s21_db", "kmin", "mu_min"):
        print(f"{name} = {nominal[name]:.4f}")
    print(f"nf_db = {res['noise']['nf_db']:.4f}")
    for which, figures in res["cin"].items():
        for name in CIN_FIGURES:
            print(f"{name.removesuffix('_ff')}_{which}_ff = {figures[name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
