# ==========================================================================
#  bench_harness.py  A deck's control block over a fixture
# ==========================================================================

import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"

# Hard stop, well above a fixture run's few seconds
TIMEOUT_S = 60

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
# Lines of a failed run or measure
TROUBLE = re.compile(r"^\s*(Error|ERROR|Warning|doAnalyses:|.*simulation\(s\) aborted)", re.M)


class BenchRunError(Exception):
    """Fixture run not built, run or read"""


def deck_text(bench):
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise BenchRunError(f"no deck {path}")
    return path.read_text()


def logical_lines(text):
    """SPICE lines with '+' continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def control_block(text):
    """The deck's one .control ... .endc block, verbatim."""
    lines = text.splitlines()
    starts = [i for i, l in enumerate(lines) if l.strip().lower() == ".control"]
    ends = [i for i, l in enumerate(lines) if l.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise BenchRunError("the deck has no single .control ... .endc block")
    return "\n".join(lines[starts[0]:ends[0] + 1])


def param_lines(text):
    """The deck's .param and .csparam lines (outside .control), verbatim."""
    out, inside = [], False
    for line in logical_lines(text):
        word = line.strip().split(maxsplit=1)[0].lower() if line.strip() else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif not inside and word in (".param", ".csparam"):
            out.append(line)
    return out


def deck_includes(text):
    return [l.split(maxsplit=1)[1].strip() for l in logical_lines(text)
            if l.strip().lower().startswith(".include") and len(l.split()) > 1]


def fixture_text(name, drop=()):
    """The fixture netlist; 'drop' removes the elements so named (first
    word, any case), for a run with an input missing."""
    path = CASES / f"{name}_fixture.sp"
    if not path.is_file():
        raise BenchRunError(f"no fixture {path}")
    lines = path.read_text().splitlines()
    wanted = {d.lower() for d in drop}
    kept = [l for l in lines if not (l.split() and l.split()[0].lower() in wanted)]
    if len(lines) - len(kept) != len(wanted):
        raise BenchRunError(f"fixture {name} lacks some of {sorted(drop)}")
    return "\n".join(kept)


def build(bench, fixture=None, params=None, drop=(), include=()):
    """The netlist run for a bench: title, the deck's parameters, the fixture,
    parameter overrides, the deck's own include files named in 'include'
    (which the deck must include), then the deck's .control block."""
    text = deck_text(bench)
    parts = [f"{bench} measurements over a fixture", *param_lines(text),
             fixture_text(fixture or bench, drop)]
    for name, value in (params or {}).items():
        parts.append(f".param {name}={value}")
    incs = deck_includes(text)
    for inc in include:
        if inc not in incs:
            raise BenchRunError(f"{bench} does not include {inc}")
        parts.append(f".include {BENCHES / inc}")
    parts += [control_block(text), ".end", ""]
    return "\n".join(parts)


def read_figures(log):
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        name, value = m.groups()
        try:
            number = float(value)
        except ValueError:
            raise BenchRunError(f"figure {name} is not a number: {line!r}") from None
        if not math.isfinite(number):
            raise BenchRunError(f"figure {name} is not finite: {line!r}")
        if name in figures:
            raise BenchRunError(f"figure {name} printed twice")
        figures[name] = number
    return figures


def kit_spiceinit():
    """The kit's .spiceinit (model path, OSDI devices) for a fixture with kit devices."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchRunError("PDK_ROOT is not set: a fixture with kit devices needs the kit")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise BenchRunError(f"the kit's {path} is missing")
    return path.read_text()


def run(workdir, bench, fixture=None, params=None, drop=(), include=(), clean=True, kit=False):
    """Runs the bench's measurements over its fixture in 'workdir'; returns
    (figures, log). With clean=True any error line fails the run; kit=True
    loads the kit's models for a fixture that holds kit devices."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    init = "set num_threads=1\n" + (kit_spiceinit() if kit else "")
    (workdir / ".spiceinit").write_text(init)
    deck = workdir / "fixture_run.sp"
    deck.write_text(build(bench, fixture, params, drop, include))
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=str(workdir))
    try:
        proc = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, capture_output=True,
                              text=True, timeout=TIMEOUT_S, env=env)
    except FileNotFoundError:
        raise BenchRunError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchRunError(f"ngspice ran over {TIMEOUT_S} s on {bench}") from None
    log = proc.stdout + proc.stderr
    (workdir / "fixture_run.log").write_text(log)
    if proc.returncode != 0 and clean:
        raise BenchRunError(f"ngspice exited {proc.returncode} on {bench}:\n{log[-2000:]}")
    if clean:
        trouble = TROUBLE.findall(log)
        if trouble:
            raise BenchRunError(f"{bench} run has errors: {trouble[:5]}\n{log[-2000:]}")
    return read_figures(log), log
