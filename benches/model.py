#!/usr/bin/env python3
# ==========================================================================
#  model.py  Model bench: transistors, parameter table, model
# ==========================================================================

import argparse
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import match  # noqa: E402  (the `name = value` reader)

# --------------------------------------------------------------------------
#  Transistor decks
# --------------------------------------------------------------------------
DECKS = (
    # deck              figure      parameter
    ("benches/sp.sp",    "s21_db",    "gain_db"),
    ("benches/noise.sp", "nf_db",     "nf_db"),
    ("benches/p1db.sp",  "ip1db_dbm", "ip1db_dbm"),
)
# The differential chip's decks; its sp deck's figures come from its post
# script, in the same run folder
DIFF_DECKS = (
    ("benches/sp_diff.sp",    "s21_db",    "gain_db"),
    ("benches/noise_diff.sp", "nf_db",     "nf_db"),
    ("benches/p1db_diff.sp",  "ip1db_dbm", "ip1db_dbm"),
)
DIFF_POST = {"benches/sp_diff.sp": "benches/mixed_mode.py"}
TOP_INCLUDE = re.compile(r"^\s*\.include\s+\.\./cells/(sagrin\w*)\.sp\s*$", re.IGNORECASE)
LOCAL_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)

MODEL_SOURCES = ("model/sagrin_constants.sv", "model/sagrin_params.sv", "model/sagrin_measure.sv",
                 "model/sagrin_lna.sv", "model/sagrin_lna_tb.sv")
MODEL_FIGURES = ("gain_db", "nf_db", "ip1db_dbm")
UNITS = {"gain_db": "dB", "nf_db": "dB", "ip1db_dbm": "dBm", "r0_ohm": "ohm"}
WHAT = {"gain_db": "S21 at 2.45 GHz, sp deck",
        "nf_db": "NF at 2.45 GHz from .noise, noise deck",
        "ip1db_dbm": "input 1 dB point of a 2.45 GHz tone, p1db deck",
        "r0_ohm": "source and load of these figures"}
CELLS = ("sagrin_esd", "sagrin_core", "sagrin_bias", "sagrin_clamp", "sagrin_buffer")
DIFF_CELLS = ("sagrin_esd", "sagrin_core", "sagrin_bias2", "sagrin_decap", "sagrin_clamp",
              "sagrin_buffer")

# Each chip: its top, leaf cells, decks and reference impedance. The
# differential figures refer to the 100 ohm differential source and load.
VARIANTS = {
    "single": dict(top="sagrin", cells=CELLS, decks=DECKS, post={}, r0_ohm=50.0),
    "diff":   dict(top="sagrin_diff", cells=DIFF_CELLS, decks=DIFF_DECKS, post=DIFF_POST,
                   r0_ohm=100.0),
}
CELL_LINE = re.compile(r"^\*\s+(sagrin_\w+)(?:,\s+(extracted by .+?))?\s*$")


class BenchError(Exception):
    """Missing input or failed run"""


# --------------------------------------------------------------------------
#  Netlist and decks
# --------------------------------------------------------------------------
def netlist_origin(netlist_text, cells):
    """Extractor or schematic, per cell"""
    origin = {}
    for line in netlist_text.splitlines():
        m = CELL_LINE.match(line)
        if m and m.group(1) in cells and m.group(1) not in origin:
            origin[m.group(1)] = m.group(2) or "schematic"
    defined = {m.group(1).lower() for m in
               re.finditer(r"^\s*\.subckt\s+(\S+)", netlist_text, re.MULTILINE | re.IGNORECASE)}
    missing = [c for c in cells if c.lower() not in defined]
    if missing:
        raise BenchError(f"the netlist defines no {', '.join(missing)}")
    for c in cells:
        origin.setdefault(c, "schematic")
    return origin


def describe_netlist(origin):
    """Extracted and schematic blocks"""
    groups = {}
    for cell, how in origin.items():
        groups.setdefault(how, []).append(cell.removeprefix("sagrin_"))
    return "; ".join(f"{', '.join(names)} {how}" for how, names in sorted(groups.items()))


def top_lines(top_text, cells=CELLS):
    """Cell includes dropped, a nested top's lines inlined, the rest absolute"""
    out = []
    for line in top_text.splitlines():
        m = LOCAL_INCLUDE.match(line)
        if not m:
            out.append(line)
            continue
        name = m.group(2)
        path = os.path.normpath(os.path.join(ROOT, "cells", name))
        if name in {f"{c}.sp" for c in cells}:
            continue
        if name.startswith("sagrin") and name.endswith(".sp"):
            out += top_lines(match.read_text(path, f"cells/{name}"), cells)
        else:
            out.append(f".include {path}")
    return out


def transistor_deck(deck_text, deck_path, header, netlist, top_text, params=None, top="sagrin",
                    cells=CELLS):
    """The corner's header follows the deck's default .params, so the corner's
    values win; `params` come after the header and win over both."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError(f"{deck_path} is empty")
    body, found = [], False
    for line in lines[1:]:
        m = TOP_INCLUDE.match(line)
        if m and m.group(1) == top:
            body += [f".include {netlist}"] + top_lines(top_text, cells)
            found = True
            continue
        m = LOCAL_INCLUDE.match(line)
        if m and not os.path.isabs(m.group(2)):
            line = m.group(1) + os.path.join(ROOT, "benches", m.group(2))
        if line.strip().lower() == ".control":
            body.append(f".include {header}")
            body += [f".param {name}={value:.6g}" for name, value in (params or {}).items()]
        body.append(line)
    if not found:
        raise BenchError(f"{deck_path} does not include ../cells/{top}.sp")
    if f".include {header}" not in body:
        raise BenchError(f"{deck_path} has no .control section")
    return "\n".join([lines[0] + " (model bench)"] + body) + "\n"


# --------------------------------------------------------------------------
#  Parameter table
# --------------------------------------------------------------------------
def params_text(corner, values, netlist_line, r0_ohm=50.0):
    """Model parameter table"""
    if not isinstance(r0_ohm, (int, float)) or not r0_ohm > 0:
        raise BenchError(f"the reference impedance {r0_ohm!r} is not a positive resistance")
    for name in MODEL_FIGURES:
        v = values.get(name)
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BenchError(f"no finite {name} for the parameter table: {v!r}")
    rows = [f"{name:<12}{values[name]:>10.4f}  {UNITS[name]:<4}  "
            f"{WHAT[name]}, model bench at {corner}: {netlist_line}"
            for name in MODEL_FIGURES]
    rows.append(f"{'r0_ohm':<12}{r0_ohm:>10.1f}  {UNITS['r0_ohm']:<4}  {WHAT['r0_ohm']}")
    return "\n".join([
        "# " + "=" * 74,
        f"#  {corner}.params  Sagrin model parameters at corner {corner}",
        "# " + "=" * 74,
        "# Generated by benches/model.py (make model-params); not edited.",
        f"# {'name':<10}{'value':>10}  unit  source",
        *rows]) + "\n"


def s21_error_db(model_gain_db, transistor_s21_db):
    """|model - transistors| in dB"""
    for v in (model_gain_db, transistor_s21_db):
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BenchError(f"S21 error of a value that is not a finite number: {v!r}")
    return abs(model_gain_db - transistor_s21_db)


# --------------------------------------------------------------------------
#  Runs
# --------------------------------------------------------------------------
def run_tool(argv, cwd, log, what, env=None):
    """Output logged and returned"""
    if shutil.which(argv[0]) is None:
        raise BenchError(f"{argv[0]} is not on PATH")
    p = subprocess.run(argv, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                       env=env)
    with open(log, "w") as fh:
        fh.write(p.stdout)
    if p.returncode != 0:
        raise BenchError(f"{what}: {argv[0]} exited {p.returncode} (see {log})")
    return p.stdout


def run_model(params_path, rdir):
    """Icarus run, three figures"""
    image = os.path.join(rdir, "sagrin_lna.vvp")
    sources = [os.path.join(ROOT, s) for s in MODEL_SOURCES]
    run_tool(["iverilog", "-g2012", "-o", image] + sources, rdir,
             os.path.join(rdir, "iverilog.log"), "model build")
    out = run_tool(["vvp", "-n", image, f"+sagrin_params={params_path}"], rdir,
                   os.path.join(rdir, "model.log"), "model run")
    try:
        return match.read_figures(out, MODEL_FIGURES, "model run")
    except match.SizingError as e:
        raise BenchError(str(e)) from None


def corner_inputs(env, bench, extra, cells=CELLS):
    """Header, netlist, run folder and netlist text from signoff, the
    netlist's origin per cell, then the values named in extra"""
    try:
        header, netlist, rdir, *values = (env[k] for k in
            ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") + tuple(extra))
    except KeyError as e:
        raise BenchError(f"{e.args[0]} is not set: the {bench} bench runs under signoff") from None
    header, netlist, rdir = (os.path.abspath(p) for p in (header, netlist, rdir))
    netlist_text = match.read_text(netlist, "$SIGNOFF_NETLIST")
    origin = netlist_origin(netlist_text, cells)
    return (header, netlist, rdir, netlist_text, origin, *values)


def run(env=os.environ, variant="single"):
    chip = VARIANTS[variant]
    header, netlist, rdir, netlist_text, origin, corner = corner_inputs(
        env, "model", ("SIGNOFF_CORNER",), chip["cells"])
    top_path = os.path.join(ROOT, "cells", f"{chip['top']}.sp")
    top_text = match.read_text(top_path, f"cells/{chip['top']}.sp")

    transistors = {}
    for deck_path, figure, parameter in chip["decks"]:
        name = os.path.splitext(os.path.basename(deck_path))[0]
        deck = transistor_deck(match.read_text(os.path.join(ROOT, deck_path), deck_path),
                               deck_path, header, netlist, top_text, top=chip["top"],
                               cells=chip["cells"])
        with open(os.path.join(rdir, f"{name}.sp"), "w") as fh:
            fh.write(deck)
        log = run_tool(["ngspice", "-b", f"{name}.sp"], rdir,
                       os.path.join(rdir, f"{name}.log"), deck_path)
        post = chip["post"].get(deck_path)
        if post:
            log = run_tool([sys.executable, os.path.join(ROOT, post)], rdir,
                           os.path.join(rdir, f"{name}.post.log"), post,
                           env=dict(env, SIGNOFF_DIR=rdir))
        try:
            transistors[parameter] = match.read_figures(log, (figure,), deck_path)[figure]
        except match.SizingError as e:
            raise BenchError(str(e)) from None

    params_path = os.path.join(rdir, f"{corner}.params")
    with open(params_path, "w") as fh:
        fh.write(params_text(corner, transistors, describe_netlist(origin), chip["r0_ohm"]))
    model = run_model(params_path, rdir)
    return transistors, model


def main(argv=None, env=os.environ):
    ap = argparse.ArgumentParser(description="The real-number model against the transistors.")
    ap.add_argument("--diff", action="store_true",
                    help="the differential chip, its figures in 100 ohm")
    a = ap.parse_args(argv)
    try:
        transistors, model = run(env, "diff" if a.diff else "single")
        error = s21_error_db(model["gain_db"], transistors["gain_db"])
    except (BenchError, match.SizingError) as e:
        print(f"model: error: {e}", file=sys.stderr)
        return 1
    print(f"s21_transistors_db = {transistors['gain_db']:.4f}")
    print(f"nf_transistors_db = {transistors['nf_db']:.4f}")
    print(f"ip1db_transistors_dbm = {transistors['ip1db_dbm']:.4f}")
    for name in MODEL_FIGURES:
        print(f"{name} = {model[name]:.4f}")
    print(f"s21_error_db = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
