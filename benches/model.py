#!/usr/bin/env python3
# ==========================================================================
#  model.py  Model bench: transistors, parameter table, model
# ==========================================================================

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
TOP_INCLUDE = re.compile(r"^\s*\.include\s+\.\./cells/sagrin\.sp\s*$", re.IGNORECASE)
LOCAL_INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.IGNORECASE)

MODEL_SOURCES = ("model/sagrin_constants.sv", "model/sagrin_params.sv", "model/sagrin_measure.sv",
                 "model/sagrin_lna.sv", "model/sagrin_lna_tb.sv")
MODEL_FIGURES = ("gain_db", "nf_db", "ip1db_dbm")
UNITS = {"gain_db": "dB", "nf_db": "dB", "ip1db_dbm": "dBm"}
WHAT = {"gain_db": "S21 at 2.45 GHz, sp deck",
        "nf_db": "NF at 2.45 GHz from .noise, noise deck",
        "ip1db_dbm": "input 1 dB point of a 2.45 GHz tone, p1db deck"}
CELLS = ("sagrin_esd", "sagrin_core", "sagrin_bias", "sagrin_clamp", "sagrin_buffer")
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


def top_lines(top_text):
    """Cell includes dropped, rest absolute"""
    out = []
    for line in top_text.splitlines():
        m = LOCAL_INCLUDE.match(line)
        if not m:
            out.append(line)
        elif m.group(2) not in {f"{c}.sp" for c in CELLS}:
            out.append(f".include {os.path.normpath(os.path.join(ROOT, 'cells', m.group(2)))}")
    return out


def transistor_deck(deck_text, deck_path, header, netlist, top_text, params=None):
    """The corner's header follows the deck's default .params, so the corner's
    values win; `params` come after the header and win over both."""
    lines = deck_text.splitlines()
    if not lines:
        raise BenchError(f"{deck_path} is empty")
    body, found = [], False
    for line in lines[1:]:
        if TOP_INCLUDE.match(line):
            body += [f".include {netlist}"] + top_lines(top_text)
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
        raise BenchError(f"{deck_path} does not include ../cells/sagrin.sp")
    if f".include {header}" not in body:
        raise BenchError(f"{deck_path} has no .control section")
    return "\n".join([lines[0] + " (model bench)"] + body) + "\n"


# --------------------------------------------------------------------------
#  Parameter table
# --------------------------------------------------------------------------
def params_text(corner, values, netlist_line):
    """Model parameter table"""
    for name in MODEL_FIGURES:
        v = values.get(name)
        if not isinstance(v, (int, float)) or not math.isfinite(v):
            raise BenchError(f"no finite {name} for the parameter table: {v!r}")
    rows = [f"{name:<12}{values[name]:>10.4f}  {UNITS[name]:<4}  "
            f"{WHAT[name]}, model bench at {corner}: {netlist_line}"
            for name in MODEL_FIGURES]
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
def run_tool(argv, cwd, log, what):
    """Output logged and returned"""
    if shutil.which(argv[0]) is None:
        raise BenchError(f"{argv[0]} is not on PATH")
    p = subprocess.run(argv, cwd=cwd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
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


def corner_inputs(env, bench, extra):
    """Header, netlist, run folder and netlist text from signoff, the
    netlist's origin per cell, then the values named in extra"""
    try:
        header, netlist, rdir, *values = (env[k] for k in
            ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") + tuple(extra))
    except KeyError as e:
        raise BenchError(f"{e.args[0]} is not set: the {bench} bench runs under signoff") from None
    header, netlist, rdir = (os.path.abspath(p) for p in (header, netlist, rdir))
    netlist_text = match.read_text(netlist, "$SIGNOFF_NETLIST")
    origin = netlist_origin(netlist_text, CELLS)
    return (header, netlist, rdir, netlist_text, origin, *values)


def run(env=os.environ):
    header, netlist, rdir, netlist_text, origin, corner = corner_inputs(
        env, "model", ("SIGNOFF_CORNER",))
    top_text = match.read_text(os.path.join(ROOT, "cells", "sagrin.sp"), "cells/sagrin.sp")

    transistors = {}
    for deck_path, figure, parameter in DECKS:
        name = os.path.splitext(os.path.basename(deck_path))[0]
        deck = transistor_deck(match.read_text(os.path.join(ROOT, deck_path), deck_path),
                               deck_path, header, netlist, top_text)
        with open(os.path.join(rdir, f"{name}.sp"), "w") as fh:
            fh.write(deck)
        log = run_tool(["ngspice", "-b", f"{name}.sp"], rdir,
                       os.path.join(rdir, f"{name}.log"), deck_path)
        try:
            transistors[parameter] = match.read_figures(log, (figure,), deck_path)[figure]
        except match.SizingError as e:
            raise BenchError(str(e)) from None

    params_path = os.path.join(rdir, f"{corner}.params")
    with open(params_path, "w") as fh:
        fh.write(params_text(corner, transistors, describe_netlist(origin)))
    model = run_model(params_path, rdir)
    return transistors, model


def main(env=os.environ):
    try:
        transistors, model = run(env)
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
