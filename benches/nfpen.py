#!/usr/bin/env python3
# ==========================================================================
#  nfpen.py  Noise-figure penalty of Sagrin's ESD, on the schematic
# ==========================================================================

import argparse
import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import match  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "benches"))
import noise_shares  # noqa: E402

K_B            = 1.380649e-23   # J/K
T0             = 290.0          # K, noise-figure reference
Z0             = 50.0           # ohm, both ports
Z0_DIFF        = 100.0          # ohm, the differential source
F_CARRIER      = 2.45e9         # Hz
S11_REF_MAX_DB = -15.0          # dB, reference match bound

VARIANTS = (
    # name, subcircuit, Ls, L_G
    ("esd", "sagrin", "ls_esd", "lg_esd"),
    ("noesd", "sagrin_noesd", "ls_noesd", "lg_noesd"),
)
VARIANTS_DIFF = (
    ("esd", "sagrin_diff", "ls_esd", "lg_esd"),
    ("noesd", "sagrin_diff_noesd", "ls_noesd", "lg_noesd"),
)

BENCH = """\
Sagrin nfpen, variant @VARIANT@: S11, Re{Zi1'} and NF at @FREQ@ Hz
@HEADER@
@NETLIST@
* the match, from @MATCH@ (schematic sizing of both variants)
@PARAMS@
@TOP@
.include @TWIN@

Vsup  vsup 0 {vdd}
Lbond vsup vb 1n
Rbond vb VDD 0.2
Iref  vsup IREF {iref}

Vs    src 0 dc 0 ac 1
Rs    src p1 50 noisy=0
Cdcb  p1 g 10p
XLg   g gl coil l={@LG@} q={qlg}
Vmeas gl RFIN dc 0
Cpad  RFIN 0 {cpad}
XDUT  RFIN RFOUT IREF VDD 0 @SUBCKT@
Cload RFOUT 0 {cload}
Rload RFOUT 0 50 noisy=0

.control
set numdgt=12
save p1 RFIN RFOUT vmeas#branch
op
ac lin 1 @FREQ@ @FREQ@
let s11c = 2*v(p1) - 1
let s11_re = real(s11c)
let s11_im = imag(s11c)
let zp = v(RFIN)/i(vmeas)
let zp_re = real(zp)
let zp_im = imag(zp)
print s11_re s11_im zp_re zp_im
delete all
noise v(RFOUT) vs lin 1 @FREQ@ @FREQ@ 1
print inoise_spectrum onoise_spectrum
print all > nfpen_@VARIANT@_spectra.txt
.endc
.end
"""


# The differential chip: both halves' match is the single-ended chip's; its
# two VDD pads each have a bond wire.
# The balun splits the differential EMF Vs = 1 V, so Sdd11 = 2(vP - vN) - 1
# at the boards' ports, Zd = (vP - vN) over the differential current
# (iP - iN)/2 at the pins (100 ohm when matched), and inoise refers to Vs.
BENCH_DIFF = """\
Sagrin nfpen, differential chip, variant @VARIANT@: Sdd11, Re{Zd} and NF at @FREQ@ Hz
@HEADER@
@NETLIST@
* the match, from @MATCH@ (schematic sizing of both variants)
@PARAMS@
@TOP@
@DIFF@
.include @TWIN@

Vsup   vsup 0 {vdd}
Lbond  vsup vb 1n
Rbond  vb VDD 0.2
Lbond2 vsup vb2 1n
Rbond2 vb2 VDD 0.2
Iref   vsup IREF {iref}

Vs     src 0 dc 0 ac 1
EsrcP  ep 0 src 0 0.5
EsrcN  en 0 src 0 -0.5
RsP    ep p1 50 noisy=0
RsN    en p3 50 noisy=0
CdcbP  p1 gp 10p
XLgP   gp glp coil l={@LG@} q={qlg}
VmeasP glp RFINP dc 0
CpadP  RFINP 0 {cpad}
CdcbN  p3 gn 10p
XLgN   gn gln coil l={@LG@} q={qlg}
VmeasN gln RFINN dc 0
CpadN  RFINN 0 {cpad}
XDUT   RFINP RFINN RFOUTP RFOUTN IREF VDD 0 @SUBCKT@
CloadP RFOUTP 0 {cload}
RloadP RFOUTP 0 50 noisy=0
CloadN RFOUTN 0 {cload}
RloadN RFOUTN 0 50 noisy=0

.control
set numdgt=12
save p1 p3 RFINP RFINN RFOUTP RFOUTN vmeasp#branch vmeasn#branch
op
ac lin 1 @FREQ@ @FREQ@
let s11c = 2*(v(p1) - v(p3)) - 1
let s11_re = real(s11c)
let s11_im = imag(s11c)
let zp = (v(RFINP) - v(RFINN))/((i(vmeasp) - i(vmeasn))/2)
let zp_re = real(zp)
let zp_im = imag(zp)
print s11_re s11_im zp_re zp_im
delete all
noise v(RFOUTP,RFOUTN) vs lin 1 @FREQ@ @FREQ@ 1
print inoise_spectrum onoise_spectrum
print all > nfpen_@VARIANT@_spectra.txt
.endc
.end
"""


# Schematic match, deck names
MATCH_NAMES = ("ls_esd_sch", "lg_esd_sch", "ls_noesd", "lg_noesd")
DECK_PARAM = {"ls_esd_sch": "ls_esd", "lg_esd_sch": "lg_esd",
              "ls_noesd": "ls_noesd", "lg_noesd": "lg_noesd"}


def params_lines(values):
    """Under the top's names"""
    return "\n".join(f".param {DECK_PARAM[k]} = {values[k]:.6g}" for k in MATCH_NAMES)


# The penalty is judged on the schematic for both variants, so the cells
# come from cells/ and not from $SIGNOFF_NETLIST, which holds the drawn
# blocks' extracted netlists.
SCHEMATIC_CELLS = ("sagrin_esd", "sagrin_core", "sagrin_bias", "sagrin_buffer", "sagrin_clamp")
# The differential top holds the single-ended one's subcircuits too
SCHEMATIC_CELLS_DIFF = SCHEMATIC_CELLS + ("sagrin_bias2", "sagrin_decap")


class BenchError(Exception):
    """Missing input or failed run"""


def nf_db(inoise, rs=Z0, t0=T0):
    """Takes the input-referred noise at the source's EMF, in V/sqrt(Hz)."""
    for v, what in ((inoise, "input-referred noise"), (rs, "source resistance"), (t0, "T0")):
        if not isinstance(v, (int, float)) or not math.isfinite(v) or v <= 0:
            raise BenchError(f"{what} must be a positive number, got {v!r}")
    return 10 * math.log10(1 + inoise * inoise / (4 * K_B * t0 * rs))


def s11_from_port(v_port, v_emf=1.0):
    """Port behind a Z0 source"""
    if v_emf == 0:
        raise BenchError("source EMF is zero: no S11")
    return 2 * complex(v_port) / complex(v_emf) - 1


def s11_db(s11):
    m = abs(complex(s11))
    if not math.isfinite(m) or m == 0:
        raise BenchError(f"S11 = {s11!r} has no finite dB value")
    return 20 * math.log10(m)


def penalty_db(nf_esd, nf_noesd):
    """Product NF less reference NF"""
    return nf_esd - nf_noesd


def read_match_params(text, what="cells/match.params"):
    raw = match.read_params(text, what)
    out = {}
    for name in MATCH_NAMES:
        if name not in raw:
            raise BenchError(f"{what} holds no .param {name}: run python3 sizing/match.py")
        v = match.spice_number(raw[name][0], f"{what}: {name}")
        if v <= 0:
            raise BenchError(f"{what}: {name} must be positive, got {v!r}")
        out[name] = v
    return out


def top_body(top_text):
    """Top without .include lines"""
    return "\n".join(l for l in top_text.splitlines()
                     if not l.strip().lower().startswith(".include"))


def top_params(top_text):
    """The top's parameter files but the match, absolute"""
    out = []
    for line in top_text.splitlines():
        words = line.split()
        if (len(words) == 2 and words[0].lower() == ".include" and words[1].endswith(".params")
                and os.path.basename(words[1]) != "match.params"):
            out.append(os.path.normpath(os.path.join(ROOT, "cells", words[1])))
    return out


def check_diff_twin(diff_text, twin_text, what="benches/sagrin_diff_noesd.sp"):
    """Twin is the differential top, each half less its ESD"""
    for top, twin, drop in (("sagrin_half", "sagrin_half_noesd", {"xesd"}),
                            ("sagrin_diff", "sagrin_diff_noesd", set())):
        match.check_twin(diff_text, twin_text, twin, drop, "ls_noesd", what, top=top,
                         top_what="cells/sagrin_diff.sp",
                         renames={" sagrin_half": " sagrin_half_noesd"}, error=BenchError)


def figures(log, variant, rs=Z0):
    got = match.read_figures(log, ("s11_re", "s11_im", "zp_re", "zp_im", "inoise_spectrum"),
                             f"nfpen {variant}")
    s = complex(got["s11_re"], got["s11_im"])
    return dict(nf_db=nf_db(got["inoise_spectrum"], rs), s11_db=s11_db(s), rezi1_ohm=got["zp_re"])


def run(env=os.environ, runner=None, match_params=os.path.join(ROOT, "cells", "match.params"),
        diff=False):
    try:
        header, rdir = (env[k] for k in ("SIGNOFF_HEADER", "SIGNOFF_DIR"))
    except KeyError as e:
        raise BenchError(f"{e.args[0]} is not set: nfpen runs under signoff's command benches") from None
    if not os.path.isfile(header):
        raise BenchError(f"{header} does not exist")
    cells = [os.path.join(ROOT, "cells", f"{c}.sp")
             for c in (SCHEMATIC_CELLS_DIFF if diff else SCHEMATIC_CELLS)]
    for p in cells:
        if not os.path.isfile(p):
            raise BenchError(f"{p} does not exist")
    mp = os.path.abspath(match_params)
    values = read_match_params(match.read_text(mp, "cells/match.params"))
    top_text = match.read_text(os.path.join(ROOT, "cells", "sagrin.sp"), "cells/sagrin.sp")
    if diff:
        diff_text = match.read_text(os.path.join(ROOT, "cells", "sagrin_diff.sp"),
                                    "cells/sagrin_diff.sp")
        twin = os.path.join(ROOT, "benches", "sagrin_diff_noesd.sp")
        check_diff_twin(diff_text, match.read_text(twin, "benches/sagrin_diff_noesd.sp"))
        template, variants, rs = BENCH_DIFF, VARIANTS_DIFF, Z0_DIFF
        more = dict(diff=top_body(diff_text))
    else:
        twin = os.path.join(ROOT, "benches", "sagrin_noesd.sp")
        match.check_twin(top_text, match.read_text(twin, "benches/sagrin_noesd.sp"),
                         "sagrin_noesd", {"xesd"}, "ls_noesd", "benches/sagrin_noesd.sp")
        template, variants, rs, more = BENCH, VARIANTS, Z0, {}
    net_inc = "\n".join(f".include {p}" for p in cells + [os.path.join(ROOT, "cells", "coil.sp")]
                        + top_params(top_text))
    if runner is None:
        runner = match.ngspice_runner(rdir)
    out = {}
    for variant, subckt, _ls, lg in variants:
        deck = match.fill(template, variant=variant, freq=f"{F_CARRIER:.10g}",
                          header=f".include {os.path.abspath(header)}", netlist=net_inc,
                          match=os.path.relpath(mp, ROOT), params=params_lines(values),
                          top=top_body(top_text), twin=twin, lg=lg, subckt=subckt, **more)
        out[variant] = figures(runner(f"nfpen_{variant}", deck), variant, rs)
        spectra = os.path.join(rdir, f"nfpen_{variant}_spectra.txt")
        try:
            with open(spectra) as fh:
                text = fh.read()
            out[variant]["shares"] = noise_shares.report(
                noise_shares.read_spectra(text), prefix=f"share_{variant}_",
                total=f"nf_shares_{variant}_db", rs=rs)
        except OSError as e:
            raise BenchError(f"{spectra}: the noise run's densities can't be read: {e.strerror}") from None
        except noise_shares.NoiseFileError as e:
            raise BenchError(f"{spectra}: {e}") from None
    return out


def main(env=os.environ, runner=None, match_params=os.path.join(ROOT, "cells", "match.params"),
         diff=False):
    try:
        out = run(env, runner, match_params, diff)
    except (BenchError, match.SizingError) as e:
        print(f"nfpen: error: {e}", file=sys.stderr)
        return 1
    for v in ("esd", "noesd"):
        print(f"nf_{v}_db = {out[v]['nf_db']:.4f}")
    # the differential chip's is Re{Zd} at the pins, 100 ohm when matched
    for v in ("esd", "noesd"):
        print(f"rezi1_{v}_ohm = {out[v]['rezi1_ohm']:.3f}")
    for v in ("esd", "noesd"):
        print(f"s11_{v}_db = {out[v]['s11_db']:.3f}")
    print(f"penalty_db = {penalty_db(out['esd']['nf_db'], out['noesd']['nf_db']):.4f}")
    for v in ("esd", "noesd"):
        print("\n".join(out[v]["shares"]))
    if out["noesd"]["s11_db"] > S11_REF_MAX_DB:
        print(f"nfpen: error: the no-ESD reference is not matched: S11 "
              f"{out['noesd']['s11_db']:.2f} dB above {S11_REF_MAX_DB:g} dB", file=sys.stderr)
        return 1
    return 0


def parse_args(argv):
    ap = argparse.ArgumentParser(description="NF penalty of the ESD, on the schematic.")
    ap.add_argument("--diff", action="store_true",
                    help="the differential chip, Sdd11 and NF against the 100 ohm source")
    return ap.parse_args(argv)


if __name__ == "__main__":
    sys.exit(main(diff=parse_args(sys.argv[1:]).diff))
