# ==========================================================================
#  test_diff_benches.py  The penalty and netlist-form benches, differential
# ==========================================================================

import importlib.util
import math
import os
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules.setdefault(name, mod)
    spec.loader.exec_module(mod)
    return mod


match = _load("match", ROOT / "sizing" / "match.py")
nfpen = _load("nfpen", ROOT / "benches" / "nfpen.py")
fullcap = _load("fullcap", ROOT / "benches" / "fullcap.py")

K_B = 1.380649e-23
DIFF_TEXT = (ROOT / "cells" / "sagrin_diff.sp").read_text()
TWIN_TEXT = (ROOT / "benches" / "sagrin_diff_noesd.sp").read_text()


# --------------------------------------------------------------------------
#  nfpen --diff: the twin
# --------------------------------------------------------------------------
def test_twin_is_the_top_less_its_esd():
    nfpen.check_diff_twin(DIFF_TEXT, TWIN_TEXT)


@pytest.mark.parametrize("old, new, message", [
    # the reference's Ls left at the product's
    ("coil l={ls_noesd}", "coil l={ls_esd}", "missing 'Xls S1 VSS coil l={ls_noesd}"),
    # an ESD left in a half
    ("XCwin  RFIN VSS", "Xesd RFIN VDD VSS sagrin_esd\nXCwin  RFIN VSS", "extra 'Xesd"),
    # a half of the product, not of the reference
    ("RFOUTN ISNKN VDD VSS sagrin_half_noesd", "RFOUTN ISNKN VDD VSS sagrin_half",
     "sagrin_diff_noesd\\) is no longer sagrin_diff"),
    # the decap dropped
    ("Xdecap VDD VSS sagrin_decap\n", "", "missing 'Xdecap"),
])
def test_twin_that_drifted_fails(old, new, message):
    assert old in TWIN_TEXT
    with pytest.raises(nfpen.BenchError, match=message):
        nfpen.check_diff_twin(DIFF_TEXT, TWIN_TEXT.replace(old, new, 1))


def test_twin_without_its_subcircuit_fails():
    text = TWIN_TEXT.replace(".subckt sagrin_half_noesd", ".subckt other")
    with pytest.raises(match.SizingError, match="holds no .subckt sagrin_half_noesd"):
        nfpen.check_diff_twin(DIFF_TEXT, text)


# --------------------------------------------------------------------------
#  nfpen --diff: the runs
# --------------------------------------------------------------------------
def _env(tmp_path):
    mp = tmp_path / "match.params"
    mp.write_text(".param ls_esd = 2.5n\n.param lg_esd = 9.6n\n"
                  ".param ls_esd_sch = 1.5n\n.param lg_esd_sch = 9.9n\n"
                  ".param ls_noesd = 0.75n\n.param lg_noesd = 10.3n\n")
    env = dict(SIGNOFF_HEADER=str(CASES / "hand_header.sp"),
               SIGNOFF_NETLIST=str(CASES / "hand_cells.sp"), SIGNOFF_DIR=str(tmp_path))
    return env, str(mp)


def _spectra(tmp_path, name, parts, rs=100.0):
    """`print all` densities: a generator for each (label, units of 4kT0R
    at the output), gain 1"""
    unit = math.sqrt(4 * K_B * 290 * rs)
    total = math.sqrt(sum(parts.values())) * unit
    lines = [f"inoise_spectrum = {total!r}", f"onoise_spectrum = {total!r}"]
    lines += [f"onoise_{label} = {math.sqrt(u) * unit!r}" for label, u in parts.items()]
    (tmp_path / f"{name}_spectra.txt").write_text("\n".join(lines) + "\n")


def test_penalty_against_the_100_ohm_source(tmp_path, capsys):
    # Product: input noise sqrt(2) x the 100 ohm source's (F = 3, 4.7712 dB);
    # reference: equal to it (F = 2, 3.0103 dB). Penalty 1.7609 dB. Read
    # against 50 ohm the same densities would give 6.9897 and 4.7712 dB.
    env, mp = _env(tmp_path)
    en = math.sqrt(4 * K_B * 290 * 100)
    inoise = {"nfpen_esd": math.sqrt(2) * en, "nfpen_noesd": en}
    decks = {}

    def runner(name, deck):
        decks[name] = deck
        _spectra(tmp_path, name, {"n.xdut.xp.xcore.xm1_01.nsg13_lv_nmos": 0.5,
                                  "n.xdut.xn.xcore.xm1_01.nsg13_lv_nmos": 0.5,
                                  "r.xdut.xlgp.r1": 0.5, "r.xdut.xlgn.r1": 0.5}
                 if name == "nfpen_esd" else {"n.xdut.xp.xcore.xm1_01.nsg13_lv_nmos": 1.0})
        return (f"s11_re = 0.1\ns11_im = 0.0\nzp_re = 100.0\nzp_im = -280.0\n"
                f"inoise_spectrum = {inoise[name]!r}\n")
    assert nfpen.main(env, runner, mp, diff=True) == 0
    out = capsys.readouterr().out
    assert "nf_esd_db = 4.7712" in out and "nf_noesd_db = 3.0103" in out
    assert "penalty_db = 1.7609" in out
    assert "rezi1_esd_ohm = 100.000" in out and "s11_noesd_db = -20.000" in out
    assert "share_esd_p_core_m1 = 0.50000" in out and "share_esd_lgp = 0.50000" in out
    assert "nf_shares_esd_db = 4.7712" in out and "share_noesd_p_core_m1 = 1.00000" in out
    # each variant's chip, its match, the balun and the differential output
    for name, dut in (("nfpen_esd", "sagrin_diff"), ("nfpen_noesd", "sagrin_diff_noesd")):
        deck = decks[name]
        assert deck.split("XDUT")[1].split("\n")[0].split() == \
            ["RFINP", "RFINN", "RFOUTP", "RFOUTN", "IREF", "VDD", "0", dut]
        assert "EsrcP  ep 0 src 0 0.5" in deck and "EsrcN  en 0 src 0 -0.5" in deck
        assert "noise v(RFOUTP,RFOUTN) vs" in deck
        assert "let s11c = 2*(v(p1) - v(p3)) - 1" in deck
        assert ".param ls_esd = 1.5e-09" in deck and ".param lg_esd = 9.9e-09" in deck
        assert "2.5e-09" not in deck
        for cell in ("sagrin_bias2", "sagrin_decap", "sagrin_esd"):
            assert f"cells/{cell}.sp" in deck
        assert ".subckt sagrin_half " in deck and "sagrin_diff_noesd.sp" in deck
    assert "XLgP   gp glp coil l={lg_noesd}" in decks["nfpen_noesd"]


def test_unmatched_differential_reference_fails(tmp_path, capsys):
    # Sdd11 = 0.2 (-13.98 dB) on both: above the reference's -15 dB
    env, mp = _env(tmp_path)
    en = math.sqrt(4 * K_B * 290 * 100)

    def runner(name, deck):
        _spectra(tmp_path, name, {"r.xdut.xlgp.r1": 1.0})
        return f"s11_re = 0.2\ns11_im = 0.0\nzp_re = 96.0\nzp_im = 0.0\ninoise_spectrum = {en!r}\n"
    assert nfpen.main(env, runner, mp, diff=True) == 1
    out, err = capsys.readouterr()
    assert "s11_noesd_db = -13.979" in out and "not matched" in err


def test_single_ended_path_keeps_its_chip(tmp_path, capsys):
    env, mp = _env(tmp_path)
    en = math.sqrt(4 * K_B * 290 * 50)
    seen = []

    def runner(name, deck):
        seen.append(deck)
        _spectra(tmp_path, name, {"r.xdut.xlg.r1": 1.0}, rs=50.0)
        return f"s11_re = 0.1\ns11_im = 0.0\nzp_re = 50.0\nzp_im = 0.0\ninoise_spectrum = {en!r}\n"
    assert nfpen.main(env, runner, mp) == 0
    assert "nf_esd_db = 3.0103" in capsys.readouterr().out
    assert all("sagrin_diff" not in d and "EsrcP" not in d for d in seen)


def test_diff_switch():
    assert nfpen.parse_args(["--diff"]).diff and not nfpen.parse_args([]).diff


# --------------------------------------------------------------------------
#  fullcap --diff
# --------------------------------------------------------------------------
def test_diff_deck_takes_the_netlist_and_the_tops():
    deck = fullcap.chip_deck("benches/sp_diff.sp", "/h.spice", "/n.spice", DIFF_TEXT, {"cpad": 8e-14},
                             "diff")
    includes = [l.split()[1] for l in deck.splitlines() if l.lower().startswith(".include")]
    # the corner's netlist holds every cell; the tops' own files stay out
    assert includes[0] == "/n.spice" and "/h.spice" in includes
    for cell in ("sagrin_esd", "sagrin_core", "sagrin_bias2", "sagrin_decap", "sagrin_clamp",
                 "sagrin_buffer", "sagrin", "sagrin_diff"):
        assert not any(i.endswith(f"/{cell}.sp") for i in includes), cell
    assert any(i.endswith("cells/coil.sp") for i in includes)
    assert ".subckt sagrin_diff " in deck and ".subckt sagrin_half " in deck
    assert ".param cpad=8e-14" in deck
    assert "XDUT   RFINP RFINN RFOUTP RFOUTN IREF VDD 0 sagrin_diff" in deck


def test_deck_without_the_diff_top_fails():
    with pytest.raises(fullcap.model.BenchError, match="does not include ../cells/sagrin_diff.sp"):
        fullcap.chip_deck("benches/sp.sp", "/h", "/n", DIFF_TEXT, None, "diff")


def test_diff_inputs_missing_or_single_ended(tmp_path):
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(fullcap.model.BenchError, match="SIGNOFF_CPAD is not set: the drawn bench"):
        fullcap.run(env, "drawn", diff=True)
    # the single-ended chip's netlist has no bias2 or decap
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "fullcap" / "cells.spice").read_text()
                       + "".join(f".subckt {c} a\n.ends\n" for c in ("sagrin_bias", "sagrin_clamp")))
    env.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_CPAD="1e-13")
    with pytest.raises(fullcap.model.BenchError, match="defines no sagrin_bias2, sagrin_decap"):
        fullcap.run(env, "full", diff=True)
    assert not list(tmp_path.glob("*.sp"))


def test_sp_diff_run_reads_only_its_own_files(tmp_path, monkeypatch):
    # Files of an earlier run in the folder, and a run that writes none:
    # the stale files must not be read.
    folder = tmp_path / "sp_cpad100"
    shutil.copytree(CASES / "mixed_mode" / "balanced", folder)
    monkeypatch.setattr(fullcap.model, "run_tool", lambda *a: "")
    top = DIFF_TEXT
    with pytest.raises(fullcap.FullCapError, match="sp_band.txt can't be read"):
        fullcap.run_sp_diff("sp_cpad100", "/h", "/n", top, str(tmp_path), {"cpad": 1e-13})


def test_sp_diff_run_reads_the_mixed_mode_figures(tmp_path, monkeypatch):
    # a run that writes the balanced case: Sdd11 worst -16.478 dB, Sdd21
    # 13.979 dB, K 4.782, mu 3.2143
    def run_tool(argv, cwd, log, what):
        for p in (CASES / "mixed_mode" / "balanced").iterdir():
            shutil.copy(p, cwd)
        return ""
    monkeypatch.setattr(fullcap.model, "run_tool", run_tool)
    top = DIFF_TEXT
    got = fullcap.run_sp_diff("sp_cpad80", "/h", "/n", top, str(tmp_path), {"cpad": 8e-14})
    assert got == pytest.approx({"s11_max_db": -16.4782, "s21_db": 13.9794, "kmin": 4.782,
                                 "mu_min": 3.2143}, abs=1e-4)
    assert (tmp_path / "sp_cpad80" / "sp_cpad80.sp").is_file()


def test_diff_main_prints_no_single_ended_figures(monkeypatch, capsys):
    # the worst pad either way round; no NFmin or input capacitance
    for pads in ({80e-15: -18.0, 100e-15: -21.0, 120e-15: -25.0},
                 {80e-15: -25.0, 100e-15: -21.0, 120e-15: -18.0}):
        res = dict(path="/x/drawn.spice", about="fingers merged", origin={"sagrin_esd": "schematic"},
                   cpad=100e-15, form="drawn", diff=True, noise={"nf_db": 1.66},
                   sp={c: {"s11_max_db": v, "s21_db": 16.0, "kmin": 50.0, "mu_min": 1.087}
                       for c, v in pads.items()})
        monkeypatch.setattr(fullcap, "run", lambda env, form, diff: res)
        assert fullcap.main(["drawn", "--diff"], {}) == 0
        out = capsys.readouterr().out
        worst = 80 if pads[80e-15] == -18.0 else 120
        assert "s11_max_db = -18.0000" in out and f"s11_worst_cpad_ff = {worst}.0" in out
        assert "s21_db = 16.0000" in out and "nf_db = 1.6600" in out
        assert "nfmin" not in out and "cg1" not in out and "cesd" not in out


def test_diff_main_reports_error(tmp_path, capsys):
    assert fullcap.main(["full", "--diff"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "fullcap: error:" in capsys.readouterr().err


# --------------------------------------------------------------------------
#  The planted copies of the differential checks
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["g2_held_top", "g2_vdd_held", "ld_n_shorted"])
def test_planted_patches_apply_and_say_so(tmp_path, name):
    import subprocess
    patch = CASES / "diff" / f"{name}.patch"
    assert patch.read_text().startswith("This is a deliberate test bug")
    assert shutil.which("patch"), "patch is not on the PATH"
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAILED" not in done.stdout and "fuzz" not in done.stdout
