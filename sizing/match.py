#!/usr/bin/env python3
"""Input-match sizing of Sagrin: Ls for Re{Zi1'} = 50 ohm, then L_G.

The pad and ESD capacitance C_P shunts the gate G1 (= RFIN). Ls is chosen so
that the core's own input impedance Zi1 = R1 + jX1 lies above 50 ohm by just
what the shunt takes away:

    Zi1' = 1/(1/Zi1 + jwC_P)
    Re{Zi1'} = R1*M / (R1^2 + (X1 - w*C_P*M)^2),   M = R1^2 + X1^2

("New Matching Methodology of Low-Noise Amplifier with ESD Protection",
Section III; its printed form drops the w on C_P, restored here as in the
specification, section 1.) The off-chip L_G, in series with the 10 pF board
DC block, then cancels what reactance is left:

    w*L_G - 1/(w*C_DCB) + Im{Zi1'} = 0

Zi1 is not the closed form R1 = gm*Ls/Cgs, X1 = w*Ls - 1/(w*Cgs) (kept for
the tests): it is V(G1)/I from an AC run of the amplifier without ESD, pad
and RFIN route, so M1's Cgd seen through the cascode is in it. C_ESD comes
from an AC run of sagrin_esd at G1's bias. Both the product (C_P = C_ESD +
C_PAD + route) and the no-ESD reference (C_P = C_PAD + route) are matched by
the same procedure, and cells/match.params is written.

With --extracted DIR (the folder that `signoff extract` writes), the product
is sized a second time on the netlist that the sign-off simulates: each drawn
cell from DIR, the rest from cells/. The chip then takes ls_esd and lg_esd
from that run; ls_esd_sch and lg_esd_sch, sized on the schematic, stay for
the penalty, which the specification judges on the schematic.

    python3 sizing/match.py [--header FILE] [--netlist FILE] [--extracted DIR]
                            [--out FILE] [--run-dir DIR] [--freq HZ]
"""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZING = os.path.join(ROOT, "sizing")
CELLS = os.path.join(ROOT, "cells")

F_CARRIER = 2.45e9      # Hz, the carrier
C_DCB = 10e-12          # F, the board DC block (architecture, bench conditions)
Z0 = 50.0               # ohm, the source
TOL = 0.5               # ohm, how close Re{Zi1'} must come to Z0
LS_START = (0.4e-9, 0.8e-9)   # H, first two Ls runs, both below any root met so far
LS_MAX = 10e-9          # H, no on-chip Ls of Q 10 beyond this
MAX_RUNS = 30           # AC runs per variant at most

# Leaf cells of the amplifier in the Zi1 run, and the ESD cell.
AMP_CELLS = ("sagrin_core", "sagrin_bias", "sagrin_buffer")
ESD_CELL = "sagrin_esd"
# Parameters read from the header (the corner's copy); never restated here.
HEADER_PARAMS = ("vdd", "cpad", "cload", "iref", "qls", "qld")

# The tt header when none is given: that corner's copy of the locked file.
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
    """A missing or garbled input, or a match that can't be made."""


# ---------------------------------------------------------------- numbers

_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
           "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUM = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$",
                  re.IGNORECASE)


def spice_number(text, what="value"):
    """A SPICE number ('20f', '1.4n', '1e-13', '1meg') as a float."""
    m = _NUM.match(text.strip())
    if not m:
        raise SizingError(f"{what} is not a number: {text.strip()!r}")
    value = float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise SizingError(f"{what} is not a finite number: {text.strip()!r}")
    return value


def omega(f):
    """Angular frequency; a frequency must be positive and finite."""
    if not isinstance(f, (int, float)) or not math.isfinite(f) or f <= 0:
        raise SizingError(f"frequency must be a positive number of Hz, got {f!r}")
    return 2 * math.pi * f


def _capacitance(c, what):
    if not math.isfinite(c) or c < 0:
        raise SizingError(f"{what} must be a non-negative capacitance, got {c!r} F")
    return c


# ---------------------------------------------------------------- the match

def zi1_closed(gm, cgs, ls, f):
    """Closed-form Zi1 of a degenerated stage: gm*Ls/Cgs + j(w*Ls - 1/(w*Cgs))."""
    w = omega(f)
    return complex(gm * ls / cgs, w * ls - 1 / (w * cgs))


def re_zi1_prime(zi1, cp, f):
    """Re{Zi1'} = R1*M/(R1^2 + (X1 - w*C_P*M)^2), M = R1^2 + X1^2."""
    w = omega(f)
    _capacitance(cp, "C_P")
    r1, x1 = zi1.real, zi1.imag
    m = r1 * r1 + x1 * x1
    xs = x1 - w * cp * m
    d = r1 * r1 + xs * xs
    if d == 0:
        raise SizingError("Zi1 is zero: no input impedance to match")
    return r1 * (m / d)   # m/d is exactly 1 when C_P = 0


def zi1_prime(zi1, cp, f):
    """Zi1 seen through the shunt: 1/(1/Zi1 + jwC_P)."""
    w = omega(f)
    _capacitance(cp, "C_P")
    return 1 / (1 / zi1 + 1j * w * cp)


def lg_for(zi1p, f, c_dcb=C_DCB):
    """L_G with w*L_G - 1/(w*C_DCB) + Im{Zi1'} = 0; it must come out positive."""
    w = omega(f)
    _capacitance(c_dcb, "C_DCB")
    if c_dcb == 0:
        raise SizingError("C_DCB must be positive")
    lg = (1 / (w * c_dcb) - zi1p.imag) / w
    if lg <= 0:
        raise SizingError(f"Im{{Zi1'}} = {zi1p.imag:.1f} ohm is inductive beyond the DC block: "
                          f"no positive L_G cancels it")
    return lg


def s11_lossless(zi1p, lg, f, c_dcb=C_DCB, z0=Z0):
    """S11 in dB at the board port: the ideal L_G and C_DCB in series with
    Zi1' (no coil loss): (Zin - Z0)/(Zin + Z0), Zin = Zi1' + jwL_G + 1/(jwC_DCB)."""
    w = omega(f)
    zin = zi1p + 1j * w * lg + 1 / (1j * w * c_dcb)
    g = abs((zin - z0) / (zin + z0))
    if g == 0:
        return -math.inf
    return 20 * math.log10(g)


def c_from_admittance(y, f, what="C_ESD"):
    """Capacitance Im(Y)/w of a port admittance; a negative one is refused."""
    c = y.imag / omega(f)
    if not math.isfinite(c) or c < 0:
        raise SizingError(f"{what} = Im(Y)/w = {c:.4g} F is negative: the admittance "
                          f"Y = {y:.4g} S is not capacitive")
    return c


# ---------------------------------------------------------------- the Ls solve

class LsSolution:
    def __init__(self, ls, re, rule, points):
        self.ls = ls            # H
        self.re = re            # ohm, Re{Zi1'} at ls
        self.rule = rule        # 'smaller root' or 'peak'
        self.points = points    # {ls: Re{Zi1'}} of every run


def solve_ls(re_of_ls, target=Z0, tol=TOL, start=LS_START, ls_max=LS_MAX, max_runs=MAX_RUNS):
    """Ls with |Re{Zi1'}(Ls) - target| <= tol, each Re{Zi1'} one run.

    Re{Zi1'}(Ls) rises from 0 at Ls = 0 to a ceiling and falls beyond it, so
    up to two roots exist. Rule: the smaller-Ls root is taken (the smaller
    Re{Zi1}, hence the larger input-stage Gm, the lower NF and ESD penalty,
    and the smaller, less lossy coil). It is too close to the peak when the
    ceiling itself lies within tol of the target: root and peak can't be
    told apart at that tolerance, and the peak (flat top, where Ls errors
    move Re{Zi1'} least) is taken. A ceiling below target - tol stops with
    an error naming it.

    Search: secant steps up the rising side (each step at most x2.5), a
    regula falsi (Illinois) once a run lands above the band, a golden-section
    search for the peak once the curve turns down below it.
    """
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
        """Illinois regula falsi between f(lo) < target and f(hi) > target."""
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
        """Golden-section search for the ceiling in [a, c]."""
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
    # Both starts below the band, so the climb begins on the rising side.
    while run(lo0) >= target - tol:
        lo0 /= 2
        if lo0 < 1e-13:
            raise SizingError("Re{Zi1'} does not fall below the target as Ls goes to 0")
    hi0 = max(hi0, 2 * lo0)
    run(hi0)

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
            # In the band: the rising side, or the top itself? One run past it tells.
            c = b * 1.05
            if run(c) >= pts[b]:
                return LsSolution(b, pts[b], "smaller root", pts)
            return peak_in(a, c)   # the top lies between a and c
        if pts[b] <= pts[a]:
            # The curve turned down below the band: the peak is left of b.
            left = [p for p in xs if p < a]
            return peak_in(left[-1] if left else a / 2, b)
        if b >= ls_max:
            raise SizingError(f"Re{{Zi1'}} is still rising at Ls = {b*1e9:.2f} nH "
                              f"({pts[b]:.1f} ohm): no root below {ls_max*1e9:.0f} nH")
        step = (target - pts[b]) * (b - a) / (pts[b] - pts[a])
        run(min(max(b + step, 1.05 * b), 2.5 * b, ls_max))


# ---------------------------------------------------------------- inputs

_PARAM_PAIR = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^}]*\}|[^\s{}]+)")


def read_params(text, what):
    """Every .param name=value of a SPICE text; a later one wins."""
    found = {}
    for line in text.splitlines():
        s = line.strip()
        if not s.lower().startswith(".param"):
            continue
        for name, val in _PARAM_PAIR.findall(s[6:]):
            found[name.lower()] = (val, what)
    return found


def header_params(text, what="header"):
    """vdd, cpad, cload, iref, qls, qld from the header, as numbers."""
    raw = read_params(text, what)
    out = {}
    for name in HEADER_PARAMS:
        if name not in raw:
            raise SizingError(f"{what} holds no .param {name}")
        out[name] = spice_number(raw[name][0], f"{what}: .param {name}")
    for name in ("cpad", "cload"):
        _capacitance(out[name], f"{what}: {name}")
    for name in ("vdd", "iref", "qls", "qld"):
        if out[name] <= 0:
            raise SizingError(f"{what}: {name} must be positive, got {out[name]!r}")
    return out


_ROUTE = re.compile(r"^\s*XCwin\s+RFIN\s+VSS\s+cparasitic\s+(?:.*\s)?c\s*=\s*(\S+)",
                    re.IGNORECASE | re.MULTILINE)


def top_route_load(top_text, what="cells/sagrin.sp"):
    """c= of the RFIN route load XCwin that the top places."""
    m = _ROUTE.search(_strip_comments(top_text))
    if not m:
        raise SizingError(f"{what} holds no RFIN route load 'XCwin RFIN VSS cparasitic c=...'")
    return _capacitance(spice_number(m.group(1), f"{what}: XCwin c"), f"{what}: XCwin c")


def top_ld(top_text, what="cells/sagrin.sp"):
    raw = read_params(_strip_comments(top_text), what)
    if "sagrin_ld" not in raw:
        raise SizingError(f"{what} holds no .param sagrin_ld (Ld)")
    ld = spice_number(raw["sagrin_ld"][0], f"{what}: sagrin_ld")
    if ld <= 0:
        raise SizingError(f"{what}: sagrin_ld must be positive, got {ld!r}")
    return ld


def _strip_comments(text):
    out = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        out.append(re.split(r"\s\$|;", line)[0])
    return "\n".join(out)


def subckt_instances(text, name, what):
    """Element lines of .subckt NAME, comments gone, spaces normalised."""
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


def check_twin(top_text, twin_text, twin, drop, ls_param, what):
    """The twin must hold the top's instances, less `drop`, with Ls from {ls_param}."""
    top = subckt_instances(top_text, "sagrin", "cells/sagrin.sp")
    want = []
    for line in top:
        if line.split()[0].lower() in drop:
            continue
        want.append(line.replace("{ls_esd}", "{" + ls_param + "}"))
    have = subckt_instances(twin_text, twin, what)
    missing = [l for l in want if l not in have]
    extra = [l for l in have if l not in want]
    if missing or extra:
        raise SizingError(f"{what} ({twin}) is no longer the top cell less {', '.join(sorted(drop))}: "
                          + "; ".join([f"missing '{l}'" for l in missing] + [f"extra '{l}'" for l in extra]))


_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_figures(log_text, names, what):
    """'name = number' lines of a simulation log, for each of names."""
    if not log_text or not log_text.strip():
        raise SizingError(f"{what}: no simulation output")
    for line in log_text.splitlines():
        s = line.strip()
        if re.match(r"^(error|fatal)\b", s, re.IGNORECASE) or "simulation interrupted" in s.lower():
            raise SizingError(f"{what}: simulation failed: {s}")
    found = {}
    for line in log_text.splitlines():
        m = _FIGURE.match(line)
        if m and m.group(1).lower() in names:
            key = m.group(1).lower()
            if key in found:
                raise SizingError(f"{what}: {key} printed twice")
            try:
                v = float(m.group(2))
            except ValueError:
                raise SizingError(f"{what}: {key} is not a number: {m.group(2)!r}") from None
            if not math.isfinite(v):
                raise SizingError(f"{what}: {key} is not a finite number: {m.group(2)!r}")
            found[key] = v
    missing = [n for n in names if n not in found]
    if missing:
        raise SizingError(f"{what}: no {', '.join(missing)} in the simulation output")
    return found


# ---------------------------------------------------------------- ngspice

def spiceinit_text():
    """The kit's .spiceinit OSDI lines with $PDK_ROOT/$PDK expanded, one thread."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SizingError("PDK_ROOT is not set: the kit's models can't be found")
    init = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    try:
        with open(init) as fh:
            text = fh.read()
    except OSError as e:
        raise SizingError(f"the kit's .spiceinit can't be read: {e}") from None
    lines = ["set num_threads=1"]
    for line in text.splitlines():
        if line.strip().lower().startswith("osdi"):
            line = line.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
            lines.append(line.strip())
    if len(lines) < 2:
        raise SizingError(f"{init} holds no osdi line")
    return "\n".join(lines) + "\n"


def ngspice_runner(run_dir):
    """A function (name, deck) -> log text that runs ngspice -b in run_dir."""
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH")
    run_dir = os.path.abspath(run_dir)
    os.makedirs(run_dir, exist_ok=True)
    with open(os.path.join(run_dir, ".spiceinit"), "w") as fh:
        fh.write(spiceinit_text())
    env = dict(os.environ, PDK="ihp-sg13g2", SPICE_USERINIT_DIR=os.path.abspath(run_dir))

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
    """@NAME@ fields of a deck template."""
    out = template
    for k, v in fields.items():
        out = out.replace("@" + k.upper() + "@", str(v))
    left = re.findall(r"@[A-Z_]+@", out)
    if left:
        raise SizingError(f"deck template field(s) {', '.join(sorted(set(left)))} not filled")
    return out


def read_text(path, what):
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as e:
        raise SizingError(f"{what} can't be read: {e}") from None


class Amplifier:
    """The two AC runs: C_ESD, and Zi1(Ls) (cached: Zi1 doesn't depend on C_P)."""

    def __init__(self, runner, header_inc, netlist_inc, f, ld):
        self.runner = runner
        self.f = f
        self.fields = dict(header=header_inc, netlist=netlist_inc, sizing=SIZING,
                           freq=f"{f:.10g}", ld=f"{ld:.10g}")
        self.zi1_t = read_text(os.path.join(SIZING, "zi1.sp"), "sizing/zi1.sp")
        self.esd_t = read_text(os.path.join(SIZING, "esd_cap.sp"), "sizing/esd_cap.sp")
        self.cache = {}
        self.vg1 = None
        self.runs = []

    def zi1(self, ls):
        if ls not in self.cache:
            name = f"zi1_{len(self.cache):02d}"
            deck = fill(self.zi1_t, ls=f"{ls:.10g}", **self.fields)
            got = read_figures(self.runner(name, deck), ("vg1_dc", "zi1_re", "zi1_im"),
                               f"Zi1 run {name} (Ls = {ls*1e9:.4f} nH)")
            self.cache[ls] = complex(got["zi1_re"], got["zi1_im"])
            self.vg1 = got["vg1_dc"]
            self.runs.append(name)
        return self.cache[ls]

    def c_esd(self, vg1):
        deck = fill(self.esd_t, vg1=f"{vg1:.10g}", **self.fields)
        got = read_figures(self.runner("esd_cap", deck), ("y_re", "y_im"), "C_ESD run esd_cap")
        self.runs.append("esd_cap")
        return c_from_admittance(complex(got["y_re"], got["y_im"]), self.f)


def size_variant(amp, cp, f):
    """Ls, L_G and the figures of one variant with shunt C_P."""
    sol = solve_ls(lambda ls: re_zi1_prime(amp.zi1(ls), cp, f))
    z = amp.zi1(sol.ls)
    zp = zi1_prime(z, cp, f)
    return dict(ls=sol.ls, lg=lg_for(zp, f), cp=cp, zi1=z, zi1p=zp, rule=sol.rule,
                runs=len(sol.points))


def _fmt_z(z):
    return f"{z.real:.2f} {'+' if z.imag >= 0 else '-'} j{abs(z.imag):.2f} ohm"


def params_text(res, sources):
    """cells/match.params: generated, stable across reruns (no date)."""
    e, n = res["esd"], res["noesd"]
    lines = [
        "* match.params: generated by `python3 sizing/match.py`; do not edit by hand.",
        f"* From the schematic, AC runs at {res['f']/1e9:.4g} GHz: {sources}.",
        f"* Re{{Zi1'}} = Re{{1/(1/Zi1 + jwC_P)}} within {TOL:g} ohm of {Z0:g} ohm; "
        "L_G cancels Im{Zi1'} with the 10 pF C_DCB.",
        f"* Zi1 runs: {res['zi1_runs']} (Ls-dependent, shared by both variants); "
        "C_ESD run: esd_cap.",
        f"* G1 bias {res['vg1']:.4f} V; C_ESD {res['c_esd']*1e15:.2f} fF; "
        f"C_PAD {res['cpad']*1e15:.2f} fF; RFIN route {res['c_route']*1e15:.2f} fF.",
    ]
    for key, label in (("esd", "product (ESD)"), ("noesd", "no-ESD reference")):
        v = res[key]
        lines.append(f"* {label}: C_P {v['cp']*1e15:.2f} fF, Zi1 {_fmt_z(v['zi1'])}, "
                     f"Re{{Zi1'}} {v['zi1p'].real:.2f} ohm, Im{{Zi1'}} {v['zi1p'].imag:.2f} ohm "
                     f"({v['rule']}, {v['runs']} Ls points)")
    x = res.get("ext")
    if x:
        lines += [
            f"* product on the extracted netlist ({', '.join(x['drawn'])} from {x['where']}; "
            f"the rest from cells/; runs {x['zi1_runs']} and esd_cap in {x['run_dir']}/):",
            f"*   G1 bias {x['vg1']:.4f} V; C_ESD {x['c_esd']*1e15:.2f} fF; C_P {x['cp']*1e15:.2f} fF, "
            f"Zi1 {_fmt_z(x['zi1'])}, Re{{Zi1'}} {x['zi1p'].real:.2f} ohm, "
            f"Im{{Zi1'}} {x['zi1p'].imag:.2f} ohm ({x['rule']}, {x['runs']} Ls points)",
            f"*   S11 without coil loss, this match: {x['s11_self_db']:.2f} dB on the extracted "
            f"netlist, {x['s11_sch_db']:.2f} dB on the schematic (C_P {e['cp']*1e15:.2f} fF)",
            "* ls_esd, lg_esd: the chip's match, sized on the extracted netlist;",
            "* ls_esd_sch, lg_esd_sch: the product sized on the schematic, for the penalty.",
        ]
        ls_chip, lg_chip = x["ls"], x["lg"]
    else:
        lines.append("* ls_esd, lg_esd: sized on the schematic (no extracted netlist given).")
        ls_chip, lg_chip = e["ls"], e["lg"]
    lines += [
        f".param ls_esd = {ls_chip*1e9:.4f}n",
        f".param lg_esd = {lg_chip*1e9:.4f}n",
        f".param ls_esd_sch = {e['ls']*1e9:.4f}n",
        f".param lg_esd_sch = {e['lg']*1e9:.4f}n",
        f".param ls_noesd = {n['ls']*1e9:.4f}n",
        f".param lg_noesd = {n['lg']*1e9:.4f}n",
    ]
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    d = os.path.dirname(os.path.abspath(path))
    fd, tmp = tempfile.mkstemp(prefix=".match.", dir=d)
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


def extracted_netlist_text(extracted_dir, cells_dir=CELLS):
    """coil.sp and the cells, each drawn one from extracted_dir (CELL.spice)."""
    if not os.path.isdir(extracted_dir):
        raise SizingError(f"extracted netlists: {extracted_dir} is not a folder")
    parts = [read_text(os.path.join(cells_dir, "coil.sp"), "cells/coil.sp")]
    drawn = []
    for cell in (ESD_CELL,) + AMP_CELLS:
        ext = os.path.join(extracted_dir, cell + ".spice")
        if os.path.exists(ext):
            text = read_text(ext, f"extracted netlist {ext}")
            if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE):
                raise SizingError(f"extracted netlist {ext} holds no .subckt {cell}")
            parts.append(text)
            drawn.append(cell)
        else:
            parts.append(read_text(os.path.join(cells_dir, cell + ".sp"), f"cells/{cell}.sp"))
    if not drawn:
        raise SizingError(f"extracted netlists: {extracted_dir} holds none of "
                          f"{', '.join((ESD_CELL,) + AMP_CELLS)}")
    return "\n".join(parts), drawn


def netlist_text(netlist_path, cells_dir=CELLS):
    """The netlist to .include: the one given, or coil.sp and the cells concatenated."""
    if netlist_path:
        text = read_text(netlist_path, f"netlist {netlist_path}")
        if not text.strip():
            raise SizingError(f"netlist {netlist_path} is empty")
    else:
        text = ""
    parts = [text]
    if not re.search(r"^\s*\.subckt\s+coil\b", text, re.IGNORECASE | re.MULTILINE):
        parts.append(read_text(os.path.join(cells_dir, "coil.sp"), "cells/coil.sp"))
    for cell in (ESD_CELL,) + AMP_CELLS:
        if not re.search(rf"^\s*\.subckt\s+{cell}\b", text, re.IGNORECASE | re.MULTILINE):
            if netlist_path:
                raise SizingError(f"netlist {netlist_path} holds no .subckt {cell}")
            parts.append(read_text(os.path.join(cells_dir, cell + ".sp"), f"cells/{cell}.sp"))
    return "\n".join(p for p in parts if p)


def amplifier_in(run_dir, net_text, runner, header_inc, f, ld):
    """An Amplifier whose runs .include net_text, written to run_dir/netlist.sp."""
    os.makedirs(run_dir, exist_ok=True)
    net_path = os.path.join(run_dir, "netlist.sp")
    with open(net_path, "w") as fh:
        fh.write(net_text)
    if runner is None:
        runner = ngspice_runner(run_dir)
    return Amplifier(runner, header_inc, f".include {os.path.abspath(net_path)}", f, ld)


def run_sizing(out, run_dir, f=F_CARRIER, header=None, netlist=None, runner=None,
               top=os.path.join(CELLS, "sagrin.sp"), extracted=None, runner_ext=None):
    """Everything but the argument parsing; writes `out` only when all succeeded."""
    omega(f)
    if header:
        header_text = read_text(header, f"header {header}")
        header_inc = f".include {os.path.abspath(header)}"
    else:
        header_text = TT_HEADER
        header_inc = TT_HEADER.rstrip()
    hp = header_params(header_text, f"header {header}" if header else "tt header")
    top_text = read_text(top, "cells/sagrin.sp")
    c_route = top_route_load(top_text)
    ld = top_ld(top_text)
    check_twin(top_text, read_text(os.path.join(SIZING, "sagrin_zi1.sp"), "sizing/sagrin_zi1.sp"),
               "sagrin_zi1", {"xesd", "xcwin", "xclamp"}, "ls", "sizing/sagrin_zi1.sp")
    amp = amplifier_in(run_dir, netlist_text(netlist), runner, header_inc, f, ld)

    # The no-ESD reference first: its runs also give G1's bias for the ESD run.
    c_noesd = hp["cpad"] + c_route
    noesd = size_variant(amp, c_noesd, f)
    c_esd = amp.c_esd(amp.vg1)
    esd = size_variant(amp, c_esd + c_noesd, f)

    res = dict(f=f, esd=esd, noesd=noesd, c_esd=c_esd, cpad=hp["cpad"], c_route=c_route,
               vg1=amp.vg1, zi1_runs=f"zi1_00..zi1_{len(amp.cache)-1:02d}", ext=None)
    where = os.path.relpath(run_dir, ROOT) if os.path.isabs(run_dir) else run_dir

    # The product again on the netlist that the sign-off simulates.
    if extracted:
        net_e, drawn = extracted_netlist_text(extracted)
        amp_e = amplifier_in(os.path.join(run_dir, "extracted"), net_e, runner_ext, header_inc, f, ld)
        amp_e.zi1(LS_START[0])              # G1's bias for the ESD run
        c_esd_e = amp_e.c_esd(amp_e.vg1)
        ext = size_variant(amp_e, c_esd_e + c_noesd, f)
        res["ext"] = dict(ext, c_esd=c_esd_e, vg1=amp_e.vg1, drawn=drawn,
                          zi1_runs=f"zi1_00..zi1_{len(amp_e.cache)-1:02d}",
                          where=(os.path.relpath(extracted, ROOT) if os.path.isabs(extracted)
                                 else extracted).rstrip("/") + "/",
                          run_dir=where.rstrip("/") + "/extracted")
        # The other way round: the chip's match on the schematic (the kit's
        # pre-layout gate capacitance), S11 at the board port without coil loss.
        zs = zi1_prime(amp.zi1(ext["ls"]), esd["cp"], f)
        res["ext"]["s11_sch_db"] = s11_lossless(zs, ext["lg"], f)
        res["ext"]["s11_self_db"] = s11_lossless(ext["zi1p"], ext["lg"], f)
    sources = (f"{where}/ (header {'tt, built in' if not header else os.path.basename(header)}, "
               f"netlist {'cells/' if not netlist else os.path.basename(netlist)})")
    write_atomic(out, params_text(res, sources))
    return res


def main(argv=None):
    ap = argparse.ArgumentParser(description="Size Ls and L_G of Sagrin's input match.")
    ap.add_argument("--header", help="SPICE header with models and corner .params (default: tt)")
    ap.add_argument("--netlist", help="netlist of the cells (default: cells/*.sp)")
    ap.add_argument("--extracted", help="folder of extracted CELL.spice: size the product again on them")
    ap.add_argument("--out", default=os.path.join(CELLS, "match.params"))
    ap.add_argument("--run-dir", default=os.path.join(ROOT, "build", "sizing"))
    ap.add_argument("--freq", default=str(F_CARRIER), help="match frequency, Hz")
    a = ap.parse_args(argv)
    try:
        f = spice_number(a.freq, "--freq")
        res = run_sizing(a.out, a.run_dir, f, a.header, a.netlist, extracted=a.extracted)
    except SizingError as e:
        print(f"match.py: error: {e}", file=sys.stderr)
        return 1
    for key in ("esd", "noesd"):
        v = res[key]
        print(f"ls_{key} = {v['ls']:.6g}")
        print(f"lg_{key} = {v['lg']:.6g}")
        print(f"rezi1p_{key}_ohm = {v['zi1p'].real:.4f}")
    print(f"c_esd = {res['c_esd']:.6g}")
    if res["ext"]:
        x = res["ext"]
        print(f"ls_esd_extracted = {x['ls']:.6g}")
        print(f"lg_esd_extracted = {x['lg']:.6g}")
        print(f"rezi1p_esd_extracted_ohm = {x['zi1p'].real:.4f}")
        print(f"c_esd_extracted = {x['c_esd']:.6g}")
        print(f"s11_extracted_match_on_schematic_db = {x['s11_sch_db']:.3f}")
    print(f"wrote {a.out}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
