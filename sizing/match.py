#!/usr/bin/env python3
# ==========================================================================
#  match.py  Input match of Sagrin, Ls and L_G
# ==========================================================================

import argparse
import collections
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT   = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "sizing")
CELLS  = os.path.join(ROOT, "cells")
sys.path.insert(0, SIZING)
import netlist_forms  # noqa: E402

# --------------------------------------------------------------------------
#  Board and search
# --------------------------------------------------------------------------
F_CARRIER = 2.45e9              # Hz
C_DCB     = 10e-12              # F, board DC block
Z0        = 50.0                # ohm, source
TOL       = 0.5                 # ohm, Re{Zi1'} band around Z0
LS_START  = (0.4e-9, 0.8e-9)    # H, below known roots
LS_MAX    = 10e-9               # H, no on-chip coil beyond
MAX_RUNS  = 30                  # Zi1 runs per variant

# --------------------------------------------------------------------------
#  Netlists as simulated
# --------------------------------------------------------------------------
LEAF_CELLS = ("sagrin_esd", "sagrin_core", "sagrin_bias", "sagrin_buffer", "sagrin_clamp")
ESD_CELL   = "sagrin_esd"

# Extracted, clamp's fingers merged
DRAWN = {
    "sagrin_esd":   "sagrin_esd.spice",
    "sagrin_core":  "sagrin_core.spice",
    "sagrin_bias":  "sagrin_bias.spice",
    "sagrin_clamp": os.path.join("merged", "sagrin_clamp.spice"),
}

# Default header, tt
TT_HEADER = """\
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.option method=gear reltol=1e-4
.temp 27
.param vdd=1.2 cpad=100f cload=150f iref=200u qlg=30 qls=10 qld=8
"""


class SizingError(Exception):
    """Bad input or no match"""


# ==========================================================================
#  Equations
# ==========================================================================

def omega(f):
    if not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
        raise SizingError(f"frequency must be a positive number of Hz, got {f!r}")
    return 2 * math.pi * f


def capacitance(c, what):
    if not isinstance(c, (int, float)) or not math.isfinite(c) or c < 0:
        raise SizingError(f"{what} must be a non-negative capacitance, got {c!r} F")
    return c


def zi1_closed(gm, cgs, ls, f):
    """Degenerated stage alone"""
    w = omega(f)
    R1 = gm * ls / cgs
    X1 = w * ls - 1 / (w * cgs)
    return complex(R1, X1)


def re_zi1_prime(zi1, c_p, f):
    w = omega(f)
    capacitance(c_p, "C_P")
    R1, X1 = zi1.real, zi1.imag
    M = R1**2 + X1**2
    denominator = R1**2 + (X1 - w * c_p * M)**2
    if denominator == 0:
        raise SizingError("Zi1 is zero: no input impedance to match")
    return R1 * (M / denominator)       # M/denominator is exactly 1 at C_P = 0


def zi1_prime(zi1, c_p, f):
    """Zi1' = 1/(1/Zi1 + jwC_P)"""
    w = omega(f)
    capacitance(c_p, "C_P")
    return 1 / (1 / zi1 + 1j * w * c_p)


def lg_for(zi1p, f, c_dcb=C_DCB):
    """L_G cancelling the reactance"""
    w = omega(f)
    capacitance(c_dcb, "C_DCB")
    if c_dcb == 0:
        raise SizingError("C_DCB must be positive")
    lg = (1 / (w * c_dcb) - zi1p.imag) / w
    if lg <= 0:
        raise SizingError(f"Im{{Zi1'}} = {zi1p.imag:.1f} ohm is inductive beyond the DC block: "
                          f"no positive L_G cancels it")
    return lg


def s11_lossless(zi1p, lg, f, c_dcb=C_DCB, z0=Z0):
    """dB at the board port"""
    w = omega(f)
    zin = zi1p + 1j * w * lg + 1 / (1j * w * c_dcb)
    gamma = abs((zin - z0) / (zin + z0))
    if gamma == 0:
        return -math.inf
    return 20 * math.log10(gamma)


# ==========================================================================
#  Ls search
# ==========================================================================

# ls in H, re the Re{Zi1'} there, rule 'smaller root' or 'peak', points {Ls: Re{Zi1'}}
LsSolution = collections.namedtuple("LsSolution", "ls re rule points")


def solve_ls(re_of_ls, target=Z0, tol=TOL, start=LS_START, ls_max=LS_MAX, max_runs=MAX_RUNS):
    """Smaller matching Ls"""
    pts = {}

    def run(ls):
        if ls in pts:
            return pts[ls]
        if len(pts) >= max_runs:
            raise SizingError(f"no Ls found in {max_runs} runs (last Re{{Zi1'}} "
                              f"{pts[max(pts)]:.2f} ohm at {max(pts)*1e9:.3f} nH)")
        r = re_of_ls(ls)
        if not isinstance(r, (int, float)) or not math.isfinite(r):
            raise SizingError(f"Re{{Zi1'}} at Ls = {ls*1e9:.3f} nH is not a number: {r!r}")
        pts[ls] = float(r)
        return pts[ls]

    def within(r):
        return abs(r - target) <= tol

    def root_in(lo, hi):
        # Illinois regula falsi
        flo, fhi = pts[lo] - target, pts[hi] - target
        side = 0
        while True:
            x = lo + (hi - lo) * (-flo) / (fhi - flo)
            fx = run(x) - target
            if abs(fx) <= tol:
                return LsSolution(x, pts[x], "smaller root", pts)
            if fx < 0:
                lo, flo = x, fx
                if side == -1:
                    fhi /= 2
                side = -1
            else:
                hi, fhi = x, fx
                if side == 1:
                    flo /= 2
                side = 1

    def peak_in(a, c):
        # Golden-section search for the ceiling
        g = (math.sqrt(5) - 1) / 2
        b = c - g * (c - a)
        d = a + g * (c - a)
        while (c - a) > 0.01 * c:
            for x in (b, d):
                if run(x) > target + tol:
                    lo = max(p for p in pts if p < x and pts[p] < target)
                    return root_in(lo, x)
            if pts[b] >= pts[d]:
                c, d = d, b
                b = c - g * (c - a)
            else:
                a, b = b, d
                d = a + g * (c - a)
        top = max((p for p in pts if a <= p <= c), key=lambda p: pts[p])
        ceiling = pts[top]
        if ceiling < target - tol:
            raise SizingError(f"Re{{Zi1'}} has a ceiling of {ceiling:.1f} ohm "
                              f"(at Ls = {top*1e9:.2f} nH), below {target:g} ohm: "
                              f"no Ls matches; the shunt at G1 is too large")
        return LsSolution(top, ceiling, "peak", pts)

    lo0, hi0 = sorted(start)
    if not 0 < lo0 < hi0:
        raise SizingError(f"start values of Ls must be two different positive values, got {start!r}")

    # Both starts below the band
    while run(lo0) >= target - tol:
        lo0 /= 2
        if lo0 < 1e-13:
            raise SizingError("Re{Zi1'} does not fall below the target as Ls goes to 0")
    hi0 = max(hi0, 2 * lo0)
    run(hi0)

    # Secant climb, capped steps
    while True:
        xs = sorted(pts)
        above = [x for x in xs if pts[x] > target + tol]
        if above:
            x = above[0]
            below = [p for p in xs if p < x and pts[p] < target]
            band = [p for p in xs if p < x and within(pts[p])]
            if band:
                return LsSolution(band[0], pts[band[0]], "smaller root", pts)
            return root_in(below[-1], x)
        b = xs[-1]
        a = xs[-2]
        if within(pts[b]):
            # One run past b tells the rising side from the top.
            c = b * 1.05
            if run(c) >= pts[b]:
                return LsSolution(b, pts[b], "smaller root", pts)
            return peak_in(a, c)
        if pts[b] <= pts[a]:
            # Turned down below the band
            left = [p for p in xs if p < a]
            return peak_in(left[-1] if left else a / 2, b)
        if b >= ls_max:
            raise SizingError(f"Re{{Zi1'}} is still rising at Ls = {b*1e9:.2f} nH "
                              f"({pts[b]:.1f} ohm): no root below {ls_max*1e9:.0f} nH")
        step = (target - pts[b]) * (b - a) / (pts[b] - pts[a])
        run(min(max(b + step, 1.05 * b), 2.5 * b, ls_max))


# ==========================================================================
#  Text inputs
# ==========================================================================

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$",
                     re.IGNORECASE)
_NAME_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def spice_number(text, what="value"):
    """Suffixed value as float"""
    m = _NUMBER.match(text.strip())
    if not m:
        raise SizingError(f"{what} is not a number: {text.strip()!r}")
    value = float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise SizingError(f"{what} is not a finite number: {text.strip()!r}")
    return value


def read_figures(log_text, names, what):
    """One value per name"""
    if not log_text or not log_text.strip():
        raise SizingError(f"{what}: no simulation output")
    for line in log_text.splitlines():
        s = line.strip()
        if re.match(r"^(error|fatal)\b", s, re.IGNORECASE) or "simulation interrupted" in s.lower():
            raise SizingError(f"{what}: simulation failed: {s}")
    found = {}
    for line in log_text.splitlines():
        m = _NAME_VALUE.match(line)
        if not m or m.group(1).lower() not in names:
            continue
        key = m.group(1).lower()
        if key in found:
            raise SizingError(f"{what}: {key} printed twice")
        try:
            value = float(m.group(2))
        except ValueError:
            raise SizingError(f"{what}: {key} is not a number: {m.group(2)!r}") from None
        if not math.isfinite(value):
            raise SizingError(f"{what}: {key} is not a finite number: {m.group(2)!r}")
        found[key] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise SizingError(f"{what}: no {', '.join(missing)} in the simulation output")
    return found


def read_params(text, what):
    """Later .param wins"""
    found = {}
    for line in text.splitlines():
        s = line.strip()
        if s.lower().startswith(".param"):
            for name, value in re.findall(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}]+)", s[6:]):
                found[name.lower()] = (value, what)
    return found


def read_text(path, what):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as e:
        raise SizingError(f"{what} can't be read: {e}") from None


# --------------------------------------------------------------------------
#  Twin of the top cell
# --------------------------------------------------------------------------
# A twin is the top less a few instances and cannot be run from the top.
# Its lines are compared with the top's before each run.

def _strip_comments(text):
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        out.append(re.split(r"\s\$|;", line)[0])
    return "\n".join(out)


def subckt_instances(text, name, what):
    """Element lines, spaces normalised"""
    lines = []
    for line in _strip_comments(text).splitlines():
        if line.strip().startswith("+") and lines:
            lines[-1] += " " + line.strip()[1:]
        else:
            lines.append(line)
    inside, body = False, None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside, body = True, []
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside and not words[0].startswith("."):
            body.append(" ".join(words))
    if body is None:
        raise SizingError(f"{what} holds no .subckt {name}")
    if inside:
        raise SizingError(f"{what}: .subckt {name} has no .ends")
    return body


def check_twin(top_text, twin_text, twin, drop, ls_param, what, top="sagrin",
               top_what="cells/sagrin.sp", renames=None, error=SizingError):
    """Twin is the top cell (or subcircuit top) less drop, its Ls on
    ls_param and each renames key spelled as its value"""
    want = []
    for line in subckt_instances(top_text, top, top_what):
        if line.split()[0].lower() in drop:
            continue
        line = line.replace("{ls_esd}", "{" + ls_param + "}")
        for old, new in (renames or {}).items():
            line = line.replace(old, new)
        want.append(line)
    have = subckt_instances(twin_text, twin, what)
    missing = [line for line in want if line not in have]
    extra = [line for line in have if line not in want]
    if missing or extra:
        cell = "the top cell" if top == "sagrin" else top
        less = f" less {', '.join(sorted(drop))}" if drop else ""
        raise error(f"{what} ({twin}) is no longer {cell}{less}: "
                    + "; ".join([f"missing '{line}'" for line in missing]
                                + [f"extra '{line}'" for line in extra]))


# ==========================================================================
#  ngspice
# ==========================================================================

def spiceinit_text():
    """Kit osdi lines, one thread"""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set: the kit's models can't be found")
    init = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    text = read_text(init, "the kit's .spiceinit")
    lines = ["set num_threads=1"]
    for line in text.splitlines():
        if line.strip().lower().startswith("osdi"):
            line = line.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
            lines.append(line.strip())
    if len(lines) < 2:
        raise SizingError(f"{init} holds no osdi line")
    return "\n".join(lines) + "\n"


def ngspice_runner(run_dir):
    """(name, deck) to log text"""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as fh:
        fh.write(spiceinit_text())
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=run_dir)

    def run(name, deck):
        sp = os.path.join(run_dir, name + ".sp")
        log = os.path.join(run_dir, name + ".log")
        with open(sp, "w") as fh:
            fh.write(deck)
        try:
            p = subprocess.run(["ngspice", "-b", sp], cwd=run_dir, env=env,
                               stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               text=True, timeout=600)
        except subprocess.TimeoutExpired:
            raise SizingError(f"{sp}: ngspice timed out") from None
        with open(log, "w") as fh:
            fh.write(p.stdout)
        if p.returncode != 0:
            raise SizingError(f"{sp}: ngspice exited {p.returncode} (see {log})")
        return p.stdout
    return run


def fill(template, **fields):
    """Deck template fields filled"""
    out = template
    for key, value in fields.items():
        out = out.replace("@" + key.upper() + "@", str(value))
    left = re.findall(r"@[A-Z_]+@", out)
    if left:
        raise SizingError(f"deck template field(s) {', '.join(sorted(set(left)))} not filled")
    return out


# ==========================================================================
#  Runs
# ==========================================================================

def netlist_files(extracted=None, cells_dir=CELLS):
    """Drawn cells extracted when asked"""
    files = [os.path.join(cells_dir, "coil.sp"), os.path.join(cells_dir, "gate_resistance.params")]
    drawn = []
    if extracted is not None and not os.path.isdir(extracted):
        raise SizingError(f"extracted netlists: {extracted} is not a folder")
    for cell in LEAF_CELLS:
        if extracted is not None and cell in DRAWN:
            path = os.path.join(extracted, DRAWN[cell])
            drawn.append(cell)
        else:
            path = os.path.join(cells_dir, cell + ".sp")
        if not os.path.isfile(path):
            raise SizingError(f"netlist of {cell} is missing: {path} (make extract writes the drawn ones)")
        files.append(os.path.abspath(path))
    return files, drawn


def form_files(files, drawn_paths, form, folder, cells=CELLS):
    """Drawn netlists in a form"""
    os.makedirs(folder, exist_ok=True)
    out, counts = [], {}
    for path in files:
        if path in drawn_paths:
            try:
                text, done = netlist_forms.form(form, read_text(path, f"extracted netlist {path}"),
                                                cells, path)
            except netlist_forms.FormError as e:
                raise SizingError(f"{path}: {e}") from None
            path = os.path.abspath(os.path.join(folder, os.path.basename(path)))
            with open(path, "w") as fh:
                fh.write(text)
            counts.update(done)
        out.append(path)
    return out, netlist_forms.about(form, counts)


def top_values(runner, header_inc, cells_dir=CELLS):
    """C_PAD, route load and Ld"""
    deck = fill(read_text(os.path.join(SIZING, "top.sp"), "sizing/top.sp"),
                header=header_inc, cells=cells_dir)
    got = read_figures(runner("top", deck), ("c_pad", "c_route", "l_d"), "top run")
    capacitance(got["c_pad"], "top run: c_pad")
    capacitance(got["c_route"], "top run: c_route")
    if got["l_d"] <= 0:
        raise SizingError(f"top run: l_d must be positive, got {got['l_d']!r}")
    return got


class Amplifier:
    """Caches Zi1(Ls) runs, since Zi1 does not depend on C_P."""

    def __init__(self, runner, header_inc, files, f, ld):
        self.runner = runner
        self.f = f
        self.fields = dict(header=header_inc, sizing=SIZING, freq=f"{f:.10g}", ld=f"{ld:.10g}",
                           netlist="\n".join(f".include {p}" for p in files))
        self.zi1_template = read_text(os.path.join(SIZING, "zi1.sp"), "sizing/zi1.sp")
        self.esd_template = read_text(os.path.join(SIZING, "esd_cap.sp"), "sizing/esd_cap.sp")
        self.cache = {}
        self.vg1 = None

    def zi1(self, ls):
        if ls not in self.cache:
            name = f"zi1_{len(self.cache):02d}"
            deck = fill(self.zi1_template, ls=f"{ls:.10g}", **self.fields)
            got = read_figures(self.runner(name, deck), ("vg1_dc", "zi1_re", "zi1_im"),
                               f"Zi1 run {name} (Ls = {ls*1e9:.4f} nH)")
            self.cache[ls] = complex(got["zi1_re"], got["zi1_im"])
            self.vg1 = got["vg1_dc"]
        return self.cache[ls]

    def c_esd(self, vg1):
        deck = fill(self.esd_template, vg1=f"{vg1:.10g}", **self.fields)
        got = read_figures(self.runner("esd_cap", deck), ("c_esd",), "C_ESD run esd_cap")
        if not got["c_esd"] >= 0:
            raise SizingError(f"C_ESD run esd_cap: C_ESD = {got['c_esd']:.4g} F is negative, "
                              f"the ESD's admittance is not capacitive")
        return got["c_esd"]

    def runs(self):
        return f"zi1_00..zi1_{len(self.cache) - 1:02d}"


def netlist_run(runner, header_inc, files, f, ld, **about):
    """Zi1 at the first Ls, C_ESD at G1's bias"""
    amp = Amplifier(runner, header_inc, files, f, ld)
    amp.zi1(LS_START[0])
    return dict(about, amp=amp, vg1=amp.vg1, c_esd=amp.c_esd(amp.vg1))


def size_variant(amp, c_p, f):
    """One variant at shunt C_P"""
    solution = solve_ls(lambda ls: re_zi1_prime(amp.zi1(ls), c_p, f))
    z = amp.zi1(solution.ls)
    zp = zi1_prime(z, c_p, f)
    return dict(ls=solution.ls, lg=lg_for(zp, f), cp=c_p, zi1=z, zi1p=zp, rule=solution.rule,
                runs=len(solution.points))


# ==========================================================================
#  match.params
# ==========================================================================

def _impedance(z):
    return f"{z.real:.2f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f} ohm"


def _variant(label, v):
    return (f"* {label}: C_P {v['cp']*1e15:.2f} fF, Zi1 {_impedance(v['zi1'])}, "
            f"Re{{Zi1'}} {v['zi1p'].real:.2f} ohm, Im{{Zi1'}} {v['zi1p'].imag:.2f} ohm "
            f"({v['rule']}, {v['runs']} Ls points)")


def params_text(res):
    chip = res["chip"]
    lines = [
        "* ==========================================================================",
        "*  match.params  Input match of Sagrin, from sizing/match.py",
        "* ==========================================================================",
        "* Generated by `python3 sizing/match.py`; do not edit by hand.",
        f"* AC runs at {res['f']/1e9:.4g} GHz, header {res['header']}; "
        f"C_PAD {res['cpad']*1e15:.2f} fF, RFIN route {res['c_route']*1e15:.2f} fF.",
        f"* Re{{Zi1'}} = Re{{1/(1/Zi1 + jwC_P)}} within {TOL:g} ohm of {Z0:g} ohm; "
        "L_G cancels Im{Zi1'} with the 10 pF C_DCB.",
        "* Netlists, each with its Zi1 runs and C_ESD run (esd_cap) in its folder:",
    ]
    for n in res["netlists"]:
        lines.append(f"*   {n['name']}, {n['what']} ({n['run_dir']}/, {n['amp'].runs()}): "
                     f"G1 bias {n['vg1']:.4f} V, C_ESD {n['c_esd']*1e15:.2f} fF")
    lines += [_variant("product (ESD), schematic", res["esd"]),
              _variant("no-ESD reference, schematic", res["noesd"]),
              _variant(f"chip, {res['chip_from']}", chip),
              "* S11 without coil loss, the chip's match: "
              + ", ".join(f"{s:.2f} dB {name}" for name, s in chip["s11_db"].items()) + ".",
              f"* ls_esd, lg_esd: the chip's match, sized on {res['chip_from']};",
              "* ls_esd_sch, lg_esd_sch: the product sized on the schematic, for the penalty."]
    values = (("ls_esd", chip["ls"]), ("lg_esd", chip["lg"]),
              ("ls_esd_sch", res["esd"]["ls"]), ("lg_esd_sch", res["esd"]["lg"]),
              ("ls_noesd", res["noesd"]["ls"]), ("lg_noesd", res["noesd"]["lg"]))
    lines += [f".param {name} = {value*1e9:.4f}n" for name, value in values]
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    fd, tmp = tempfile.mkstemp(prefix=".match.", dir=folder)
    try:
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        umask = os.umask(0)
        os.umask(umask)
        os.chmod(tmp, 0o666 & ~umask)
        os.replace(tmp, path)
    except BaseException:
        if os.path.exists(tmp):
            os.unlink(tmp)
        raise


def _relative(path):
    return os.path.relpath(path, ROOT) if os.path.isabs(path) else path


# ==========================================================================
#  Sizing
# ==========================================================================

def run_sizing(out, run_dir, f=F_CARRIER, header=None, runners=None, extracted=None,
               top=os.path.join(CELLS, "sagrin.sp"), cells=CELLS):
    """Writes out only after every run succeeds, leaving the old file on a failure."""
    omega(f)
    if header:
        read_text(header, f"header {header}")
        header_inc = f".include {os.path.abspath(header)}"
    else:
        header_inc = TT_HEADER.rstrip()
    check_twin(read_text(top, "cells/sagrin.sp"),
               read_text(os.path.join(SIZING, "sagrin_zi1.sp"), "sizing/sagrin_zi1.sp"),
               "sagrin_zi1", {"xesd", "xcwin", "xclamp"}, "ls", "sizing/sagrin_zi1.sp")

    # Netlists: the schematic, then signoff's and its two other forms
    plan = [("schematic", "cells/", netlist_files()[0], run_dir)]
    if extracted is not None:
        files, drawn = netlist_files(extracted)
        where = _relative(extracted).rstrip("/") + "/"
        plan.append(("extracted", f"signoff's: {', '.join(DRAWN[c] for c in drawn)} from {where}, "
                     "the rest from cells/", files, os.path.join(run_dir, "extracted")))
        drawn_paths = {os.path.abspath(os.path.join(extracted, DRAWN[c])) for c in drawn}
        for form in ("full", "drawn"):
            folder = os.path.join(run_dir, form)
            formed, about = form_files(files, drawn_paths, form, os.path.join(folder, "netlists"), cells)
            plan.append((form, f"signoff's with {about}", formed, folder))
    runners = {name: (runners or {}).get(name) or ngspice_runner(folder) for name, _, _, folder in plan}
    top = top_values(runners["schematic"], header_inc)
    c_pad, c_route, ld = top["c_pad"], top["c_route"], top["l_d"]
    nets = [netlist_run(runners[name], header_inc, files, f, ld, name=name, what=what,
                        run_dir=_relative(folder).rstrip("/"))
            for name, what, files, folder in plan]

    # Both variants on the schematic, for the penalty
    c_p_noesd = c_pad + c_route
    sch = nets[0]
    noesd = size_variant(sch["amp"], c_p_noesd, f)
    esd = size_variant(sch["amp"], sch["c_esd"] + c_p_noesd, f)

    # Chip: centred on the drawn devices, its Zi1 at each Ls and its C_ESD
    centre = nets[-1]
    chip = size_variant(centre["amp"], centre["c_esd"] + c_p_noesd, f)
    chip["s11_db"] = {}
    for n in nets[1:] + nets[:1]:
        zp = zi1_prime(n["amp"].zi1(chip["ls"]), n["c_esd"] + c_p_noesd, f)
        chip["s11_db"][n["name"]] = s11_lossless(zp, chip["lg"], f)
    chip_from = ("the schematic" if len(nets) == 1 else
                 "the drawn devices (Zi1 at each Ls, and C_ESD)")

    res = dict(f=f, header="tt, built in" if not header else os.path.basename(header),
               netlists=nets, esd=esd, noesd=noesd, chip=chip, chip_from=chip_from,
               cpad=c_pad, c_route=c_route)
    write_atomic(out, params_text(res))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description="Size Ls and L_G of Sagrin's input match.")
    ap.add_argument("--header", help="SPICE header with models and corner .params (default: tt)")
    ap.add_argument("--extracted", help="folder of extracted CELL.spice: size the chip on their "
                    "drawn devices, and give S11 on each form")
    ap.add_argument("--out", default=os.path.join(CELLS, "match.params"))
    ap.add_argument("--run-dir", default=os.path.join(ROOT, "build", "sizing"))
    ap.add_argument("--freq", default=str(F_CARRIER), help="match frequency, Hz")
    a = ap.parse_args(argv)
    try:
        f = spice_number(a.freq, "--freq")
        res = run_sizing(a.out, a.run_dir, f, a.header, extracted=a.extracted)
    except SizingError as e:
        print(f"match.py: error: {e}", file=sys.stderr)
        return 1
    for key in ("esd", "noesd", "chip"):
        v = res[key]
        print(f"ls_{key} = {v['ls']:.6g}")
        print(f"lg_{key} = {v['lg']:.6g}")
        print(f"rezi1p_{key}_ohm = {v['zi1p'].real:.4f}")
    for n in res["netlists"]:
        print(f"c_esd_{n['name']} = {n['c_esd']:.6g}")
    for name, s11 in res["chip"]["s11_db"].items():
        print(f"s11_chip_{name}_db = {s11:.3f}")
    print(f"wrote {a.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
