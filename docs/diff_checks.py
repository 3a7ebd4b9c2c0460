#!/usr/bin/env python3
# ==========================================================================
#  diff_checks.py  Differential benches against the single-ended chip
# ==========================================================================

import argparse
import datetime
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "diff-checks"
RECORD = ROOT / "docs" / "records" / "diff-checks-tt.txt"

# Each case: the planted copy's patch (None: the chip as committed) and the
# chips run on it
CASES = (
    ("as built",        None,                                      ("single", "diff")),
    ("G2 held",         "tests/cases/diff/g2_held_top.patch",      ("single", "diff")),
    ("N tank shorted",  "tests/cases/diff/ld_n_shorted.patch",     ("diff",)),
)
CONFIGS = {"single": "signoff/sagrin.toml", "diff": "signoff/sagrin_diff.toml"}
# nfpen's twin check stops on a copy whose top was patched
BENCHES = ("sp", "noise", "nfpen", "func", "p1db")
PATCHED_BENCHES = ("sp", "noise", "func", "p1db")

# Figure, what it is, and the differential figure expected less the
# single-ended one (D-1 of the design review)
FIGURES = (
    ("sp.s21_db",        "S21 / Sdd21 at 2.45 GHz (dB)", 0.0),
    ("func.gain_db",     "func's gain (dB)",             0.0),
    ("noise.nf_db",      "NF (dB)",                      0.0),
    ("nfpen.penalty_db", "NF penalty (dB)",              0.0),
    ("p1db.ip1db_dbm",   "input 1 dB point (dBm)",       3.0),
)
TOLERANCE_DB = 0.1
DEAD_HALF_DB = -6.0             # one half's gain lost: Sdd21 and func halve

FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
# A bench prints into run.log (a deck), post.log (its post script) or
# command.log (a command)
LOGS = ("run.log", "post.log", "command.log")


class CheckError(Exception):
    """Missing run, figure or copy"""


# --------------------------------------------------------------------------
#  Figures
# --------------------------------------------------------------------------
def log_figures(text, bench):
    """bench.name -> the text of each `name = value` line of a log"""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            found[f"{bench}.{m.group(1)}"] = m.group(2)
    return found


def number(figures, figure):
    """A figure's value; a garbled one is an error"""
    try:
        return float(figures[figure])
    except ValueError:
        raise CheckError(f"{figure} = {figures[figure]!r} is not a number") from None


def run_figures(spec_dir, benches):
    """bench.name -> value from each bench's tt folder of a signoff sim run"""
    found = {}
    for bench in benches:
        folder = Path(spec_dir) / bench / "tt"
        logs = [folder / name for name in LOGS if (folder / name).is_file()]
        if not logs:
            raise CheckError(f"{folder}: no log of bench {bench}")
        figures = {}
        for log in logs:
            figures.update(log_figures(log.read_text(), bench))
        if not figures:
            raise CheckError(f"{folder}: bench {bench} printed no figure")
        found.update(figures)
    return found


def compare(single, diff, figures=FIGURES):
    """(figure, what, single, diff, diff - single, expected, within) rows;
    a figure missing from either run is an error"""
    rows = []
    for figure, what, expected in figures:
        if figure not in single or figure not in diff:
            if figure not in single and figure not in diff:
                continue
            raise CheckError(f"{figure} is in one chip's run only")
        s, d = number(single, figure), number(diff, figure)
        delta = d - s
        rows.append((figure, what, s, d, delta, expected,
                     abs(delta - expected) <= TOLERANCE_DB))
    if not rows:
        raise CheckError("no figure common to both runs")
    return rows


def dead_half(sound, dead):
    """Sdd21 and func's gain of the copy with one tank shorted, against the
    sound chip's"""
    rows = []
    for figure in ("sp.s21_db", "func.gain_db"):
        if figure not in sound or figure not in dead:
            raise CheckError(f"no {figure} in both differential runs")
        s, d = number(sound, figure), number(dead, figure)
        rows.append((figure, s, d, d - s))
    return rows


# --------------------------------------------------------------------------
#  Runs
# --------------------------------------------------------------------------
def copy_with(patch, where):
    """The committed tree with one planted patch applied, the GDS and the
    clamp's merged netlist"""
    if where.exists():
        shutil.rmtree(where)
    where.mkdir(parents=True)
    archive = subprocess.run(["git", "archive", "HEAD"], cwd=ROOT, capture_output=True)
    if archive.returncode != 0:
        raise CheckError(f"git archive failed: {archive.stderr.decode().strip()}")
    subprocess.run(["tar", "-x", "-C", str(where)], input=archive.stdout, check=True)
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / patch)], cwd=where,
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise CheckError(f"{patch} does not apply: {done.stdout}{done.stderr}")
    for built in ("gds", "extracted"):
        if not (ROOT / "build" / built).is_dir():
            raise CheckError(f"no build/{built}: run make extract first")
        shutil.copytree(ROOT / "build" / built, where / "build" / built)
    return where


def run_chip(tree, chip, benches, out, jobs):
    """signoff sim at tt; a row missed is no error here, a missing figure is"""
    out.mkdir(parents=True, exist_ok=True)
    log = out / f"{chip}.log"
    with open(log, "w") as fh:
        subprocess.run(["signoff", "sim", CONFIGS[chip], *benches, "--corner", "tt",
                        "--samples", "0", "-j", str(jobs), "--out", str(out / chip)],
                       cwd=tree, stdout=fh, stderr=subprocess.STDOUT)
    return run_figures(out / chip / "spec", benches)


def record(results):
    """The record's text"""
    lines = [f"make diff-checks (docs/diff_checks.py), {datetime.date.today().isoformat()}: "
             "signoff sim at tt, no mismatch, each chip's drawn blocks extracted (its configuration's layout keys)",
             "Generated by docs/diff_checks.py; not edited.", ""]
    for case in ("as built", "G2 held"):
        lines.append(f"{case}: differential chip against the single-ended chip")
        lines.append(f"  {'figure':<34}{'single':>10}{'diff':>10}{'diff-single':>13}"
                     f"{'expected':>10}  within {TOLERANCE_DB} dB")
        for figure, what, s, d, delta, expected, within in compare(results[case]["single"],
                                                                     results[case]["diff"]):
            lines.append(f"  {what:<34}{s:>10.3f}{d:>10.3f}{delta:>+13.3f}{expected:>+10.1f}  "
                         f"{'yes' if within else 'no'}")
        lines.append("")
    lines.append(f"N tank shorted: differential chip against the sound one (expected about "
                 f"{DEAD_HALF_DB:+.0f} dB)")
    for figure, sound, dead, delta in dead_half(results["as built"]["diff"],
                                                results["N tank shorted"]["diff"]):
        lines.append(f"  {figure:<34}{sound:>10.3f}{dead:>10.3f}{delta:>+13.3f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description="Differential benches against the single-ended chip.")
    ap.add_argument("-j", "--jobs", type=int, default=4)
    ap.add_argument("--record", default=str(RECORD))
    a = ap.parse_args(argv)
    try:
        results = {}
        for case, patch, chips in CASES:
            slug = case.replace(" ", "_").lower()
            tree = ROOT if patch is None else copy_with(patch, OUT / "copies" / slug)
            benches = BENCHES if patch is None else PATCHED_BENCHES
            results[case] = {chip: run_chip(tree, chip, benches, OUT / slug, a.jobs)
                             for chip in chips}
        text = record(results)
    except (CheckError, OSError, subprocess.CalledProcessError) as e:
        print(f"diff_checks: error: {e}", file=sys.stderr)
        return 1
    Path(a.record).parent.mkdir(parents=True, exist_ok=True)
    Path(a.record).write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
