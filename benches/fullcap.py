#!/usr/bin/env python3
# ==========================================================================
#  fullcap.py  RF rows on a form of the drawn netlist
# ==========================================================================

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import match  # noqa: E402  (the `name = value` reader)
import model  # noqa: E402  (decks on the corner's netlist)
import netlist_forms  # noqa: E402
import mixed_mode  # noqa: E402

# Bench of each form
BENCHES = {"full": "fullcap", "drawn": "drawn"}

# Pad capacitance moved 20% either way, as in the s11 row
PAD_FACTORS = (0.8, 1.0, 1.2)
SP_FIGURES = ("s11_max_db", "s21_db", "kmin", "mu_min")
NFMIN_FIGURES = ("nfmin_db", "nf_sp_db")
CIN_FIGURES = ("cg1_ff", "cesd_ff")
NF_AGREE_DB = 0.01              # sp analysis's NF against the noise deck's

# The differential chip: sp and noise only. nfmin.sp and cin.sp probe the
# single-ended chip's one input, so NFmin and the input capacitances stay
# single-ended figures.
DIFF_DECKS = {"sp": "benches/sp_diff.sp", "noise": "benches/noise_diff.sp"}


class FullCapError(Exception):
    """Missing input or failed run"""


def worst_s11(s11_by_pad):
    """Highest S11 and its pad"""
    if not s11_by_pad:
        raise FullCapError("no S11 to take the worst of")
    pad = max(s11_by_pad, key=lambda c: s11_by_pad[c])
    return s11_by_pad[pad], pad


def check_nfmin(nf_db, nf_sp_db, nfmin_db, tol_db=NF_AGREE_DB):
    """NFmin trusted only beside the noise deck's NF"""
    if abs(nf_sp_db - nf_db) > tol_db:
        raise FullCapError(f"the sp analysis's NF at 50 ohm ({nf_sp_db:.4f} dB) is not the noise "
                           f"deck's ({nf_db:.4f} dB): its NFmin is not taken")
    if nfmin_db > nf_sp_db + tol_db:
        raise FullCapError(f"NFmin {nfmin_db:.4f} dB lies above the NF of the same run "
                           f"({nf_sp_db:.4f} dB)")
    return nfmin_db


def netlist_line(path, about, origin):
    return (f"netlist: {os.path.basename(path)}, signoff's netlist "
            f"({model.describe_netlist(origin)}) with {about}")


# --------------------------------------------------------------------------
#  Runs
# --------------------------------------------------------------------------
def chip_deck(deck_path, header, netlist, top_text, params, chip):
    """A deck on the corner's netlist, for the chip (model.VARIANTS)"""
    v = model.VARIANTS[chip]
    return model.transistor_deck(match.read_text(os.path.join(ROOT, deck_path), deck_path),
                                 deck_path, header, netlist, top_text, params, top=v["top"],
                                 cells=v["cells"])


def run_deck(name, deck_path, header, netlist, top_text, rdir, figures, params, chip="single"):
    deck = chip_deck(deck_path, header, netlist, top_text, params, chip)
    with open(os.path.join(rdir, f"{name}.sp"), "w") as fh:
        fh.write(deck)
    log = model.run_tool(["ngspice", "-b", f"{name}.sp"], rdir,
                         os.path.join(rdir, f"{name}.log"), deck_path)
    return match.read_figures(log, figures, f"{deck_path} ({name})")


def run_sp_diff(name, header, netlist, top_text, rdir, params):
    """sp_diff in a folder of its own, its files read by mixed_mode"""
    folder = os.path.join(rdir, name)
    os.makedirs(folder, exist_ok=True)
    for old in os.listdir(folder):
        os.remove(os.path.join(folder, old))
    deck_path = DIFF_DECKS["sp"]
    deck = chip_deck(deck_path, header, netlist, top_text, params, "diff")
    with open(os.path.join(folder, f"{name}.sp"), "w") as fh:
        fh.write(deck)
    model.run_tool(["ngspice", "-b", f"{name}.sp"], folder,
                   os.path.join(folder, f"{name}.log"), deck_path)
    try:
        got = mixed_mode.figures(folder)
    except mixed_mode.MixedModeError as e:
        raise FullCapError(f"{deck_path} ({name}): {e}") from None
    return {k: got[k] for k in SP_FIGURES}


def run(env=os.environ, form="full", diff=False):
    if form not in BENCHES:
        raise FullCapError(f"no bench for the netlist form {form!r}: {', '.join(BENCHES)}")
    bench = BENCHES[form]
    chip = "diff" if diff else "single"
    header, netlist, rdir, text, origin, cpad = model.corner_inputs(
        env, bench, ("SIGNOFF_CPAD",), model.VARIANTS[chip]["cells"])
    cpad = match.spice_number(cpad, "SIGNOFF_CPAD")
    try:
        formed, counts = netlist_forms.form(form, text, what="$SIGNOFF_NETLIST")
    except netlist_forms.FormError as e:
        raise FullCapError(str(e)) from None
    path = os.path.join(rdir, f"{bench}.spice")
    with open(path, "w") as fh:
        fh.write(formed)
    top = model.VARIANTS[chip]["top"]
    top_text = match.read_text(os.path.join(ROOT, "cells", f"{top}.sp"), f"cells/{top}.sp")
    if diff:
        sp = {}
        for factor in PAD_FACTORS:
            name = f"sp_cpad{round(100 * factor)}"
            sp[factor * cpad] = run_sp_diff(name, header, path, top_text, rdir,
                                            {"cpad": factor * cpad})
        noise = run_deck("noise", DIFF_DECKS["noise"], header, path, top_text, rdir, ("nf_db",),
                         None, chip)
        return dict(path=path, about=netlist_forms.about(form, counts), origin=origin, cpad=cpad,
                    sp=sp, noise=noise, form=form, diff=True)

    # sp at each pad
    sp = {}
    for factor in PAD_FACTORS:
        name = f"sp_cpad{round(100 * factor)}"
        sp[factor * cpad] = run_deck(name, "benches/sp.sp", header, path, top_text, rdir,
                                     SP_FIGURES, {"cpad": factor * cpad})
    noise = run_deck("noise", "benches/noise.sp", header, path, top_text, rdir, ("nf_db",), None)
    nfmin = run_deck("nfmin", "benches/nfmin.sp", header, path, top_text, rdir,
                     NFMIN_FIGURES, None)

    # Input capacitances on this form and on signoff's netlist
    cin = {}
    for which, p in ((form, path), ("extracted", netlist)):
        cin[which] = run_deck(f"cin_{which}", "benches/cin.sp", header, p, top_text, rdir,
                              CIN_FIGURES, None)
    return dict(path=path, about=netlist_forms.about(form, counts), origin=origin, cpad=cpad, sp=sp, noise=noise,
                nfmin=nfmin, cin=cin, form=form, diff=False)


def main(argv=None, env=os.environ):
    ap = argparse.ArgumentParser(description="RF rows on a form of the drawn netlist.")
    ap.add_argument("form", nargs="?", default="full", choices=sorted(BENCHES),
                    help="full: pre_layout=1 finger by finger; drawn: the drawn devices")
    ap.add_argument("--diff", action="store_true",
                    help="the differential chip: Sdd11, Sdd21, K, mu and NF against 100 ohm")
    a = ap.parse_args(argv)
    try:
        res = run(env, a.form, a.diff)
        s11, pad = worst_s11({c: v["s11_max_db"] for c, v in res["sp"].items()})
        if not res["diff"]:
            check_nfmin(res["noise"]["nf_db"], res["nfmin"]["nf_sp_db"], res["nfmin"]["nfmin_db"])
    except (FullCapError, model.BenchError, match.SizingError) as e:
        print(f"{BENCHES[a.form]}: error: {e}", file=sys.stderr)
        return 1
    nominal = res["sp"][res["cpad"] * 1.0]
    print(netlist_line(res["path"], res["about"], res["origin"]))
    for c, v in sorted(res["sp"].items()):
        print(f"s11_max_db_cpad{round(c * 1e15)}f = {v['s11_max_db']:.4f}")
    print(f"s11_max_db = {s11:.4f}")
    print(f"s11_worst_cpad_ff = {pad * 1e15:.1f}")
    for name in ("s21_db", "kmin", "mu_min"):
        print(f"{name} = {nominal[name]:.4f}")
    print(f"nf_db = {res['noise']['nf_db']:.4f}")
    if res["diff"]:
        return 0
    for name in NFMIN_FIGURES:
        print(f"{name} = {res['nfmin'][name]:.4f}")
    for which in (res["form"], "extracted"):
        for name in CIN_FIGURES:
            label = name if which == res["form"] else name.replace("_ff", "_extracted_ff")
            print(f"{label} = {res['cin'][which][name]:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
