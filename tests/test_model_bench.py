# ==========================================================================
#  test_model_bench.py  Tests of the model bench's own code
# ==========================================================================

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_bench"
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

CELLS = ("sagrin_esd", "sagrin_core", "sagrin_clamp", "sagrin_buffer")


# --------------------------------------------------------------------------
#  S21 error
# --------------------------------------------------------------------------
def test_s21_error_both_orders():
    assert model_bench.s21_error_db(14.0, 14.3) == pytest.approx(0.3, abs=1e-12)
    assert model_bench.s21_error_db(14.3, 14.0) == pytest.approx(0.3, abs=1e-12)
    assert model_bench.s21_error_db(-3.0, 3.0) == pytest.approx(6.0, abs=1e-12)


@pytest.mark.parametrize("bad", [math.nan, math.inf, None, "14"])
def test_s21_error_refuses_non_numbers(bad):
    with pytest.raises(model_bench.BenchError, match="not a finite number"):
        model_bench.s21_error_db(bad, 14.0)


# --------------------------------------------------------------------------
#  Netlist origin
# --------------------------------------------------------------------------
def test_origin_from_netlist_comments():
    origin = model_bench.netlist_origin((CASES / "cells.spice").read_text(), CELLS)
    assert origin == {"sagrin_esd": "extracted by Magic", "sagrin_core": "extracted by Magic",
                      "sagrin_clamp": "extracted by the project", "sagrin_buffer": "schematic"}
    line = model_bench.describe_netlist(origin)
    assert "buffer schematic" in line
    assert "esd, core extracted by Magic" in line
    assert "clamp extracted by the project" in line


def test_origin_missing_cell_fails():
    with pytest.raises(model_bench.BenchError, match="defines no sagrin_bias"):
        model_bench.netlist_origin((CASES / "cells.spice").read_text(), CELLS + ("sagrin_bias",))


# --------------------------------------------------------------------------
#  Decks
# --------------------------------------------------------------------------
def test_deck_on_the_corner_netlist():
    top = ("* top\n.include coil.sp\n.include sagrin_esd.sp\n.include match.params\n"
           ".include clamp_straps.params\n.param x=1\n")
    deck = model_bench.transistor_deck((CASES / "deck.sp").read_text(), "deck.sp",
                                       "/run/header.spice", "/run/cells.spice", top)
    lines = deck.splitlines()
    assert lines[0].endswith("(model bench)")
    assert ".include /run/cells.spice" in lines
    assert not any("sagrin_esd.sp" in l or "../cells/sagrin.sp" in l for l in lines)
    assert f".include {ROOT / 'cells' / 'coil.sp'}" in lines
    assert f".include {ROOT / 'cells' / 'clamp_straps.params'}" in lines
    assert f".include {ROOT / 'benches' / 'tone.inc'}" in lines
    # the corner's header after the deck's own defaults, so that it wins
    assert lines.index(".include /run/header.spice") > lines.index(".param vdd=1.2 cpad=100f")
    assert lines.index(".include /run/header.spice") == lines.index(".control") - 1


def test_differential_top_inlines_the_single_ended_lines():
    top = (ROOT / "cells" / "sagrin_diff.sp").read_text()
    deck = model_bench.transistor_deck(
        "title\n.include ../cells/sagrin_diff.sp\n.control\n.endc\n", "d.sp", "/h",
        "/run/cells.spice", top, top="sagrin_diff", cells=model_bench.DIFF_CELLS)
    lines = deck.splitlines()
    # every leaf cell from the corner's netlist, none from cells/
    for cell in model_bench.DIFF_CELLS:
        assert not any(l.strip().endswith(f"{cell}.sp") for l in lines if ".include" in l)
    # the single-ended top's parameters and clamp path come along, once
    assert f".include {ROOT / 'cells' / 'match.params'}" in lines
    assert sum(l.lower().startswith(".subckt clamp_path") for l in lines) == 1
    assert any(l.lower().startswith(".subckt sagrin_diff ") for l in lines)
    # a single-ended deck is not the differential chip's
    with pytest.raises(model_bench.BenchError, match="does not include ../cells/sagrin_diff.sp"):
        model_bench.transistor_deck("t\n.include ../cells/sagrin.sp\n.control\n.endc\n", "s.sp",
                                    "/h", "/n", top, top="sagrin_diff", cells=model_bench.DIFF_CELLS)


def test_deck_without_top_or_control_fails():
    with pytest.raises(model_bench.BenchError, match="no .control"):
        model_bench.transistor_deck((CASES / "deck_no_control.sp").read_text(), "x.sp",
                                    "/h", "/n", "")
    with pytest.raises(model_bench.BenchError, match="does not include"):
        model_bench.transistor_deck("title\n.control\n.endc\n", "y.sp", "/h", "/n", "")
    with pytest.raises(model_bench.BenchError, match="empty"):
        model_bench.transistor_deck("", "z.sp", "/h", "/n", "")


# --------------------------------------------------------------------------
#  Parameter table
# --------------------------------------------------------------------------
def test_params_table_rows():
    text = model_bench.params_text("ss_hot", {"gain_db": 11.5, "nf_db": 2.1, "ip1db_dbm": -21.25},
                                   "esd extracted by Magic; buffer schematic")
    rows = [l.split() for l in text.splitlines() if l and not l.startswith("#")]
    assert [(r[0], float(r[1]), r[2]) for r in rows] == [
        ("gain_db", 11.5, "dB"), ("nf_db", 2.1, "dB"), ("ip1db_dbm", -21.25, "dBm"),
        ("r0_ohm", 50.0, "ohm")]
    assert all("model bench at ss_hot" in " ".join(r) for r in rows[:3])
    assert "ss_hot.params" in text


def test_params_table_differential_reference():
    text = model_bench.params_text("tt", {"gain_db": 16.0, "nf_db": 1.6, "ip1db_dbm": -20.0},
                                   "x", r0_ohm=100.0)
    rows = {l.split()[0]: float(l.split()[1]) for l in text.splitlines()
            if l and not l.startswith("#")}
    assert rows["r0_ohm"] == 100.0
    assert model_bench.VARIANTS["diff"]["r0_ohm"] == 2 * model_bench.VARIANTS["single"]["r0_ohm"]


@pytest.mark.parametrize("bad", [0.0, -50.0, None])
def test_params_table_refuses_bad_reference(bad):
    with pytest.raises(model_bench.BenchError, match="not a positive resistance"):
        model_bench.params_text("tt", {"gain_db": 14.0, "nf_db": 1.0, "ip1db_dbm": -23.0}, "x",
                                r0_ohm=bad)


def test_params_table_refuses_missing_figure():
    with pytest.raises(model_bench.BenchError, match="nf_db"):
        model_bench.params_text("tt", {"gain_db": 14.0, "ip1db_dbm": -23.0}, "x")
    with pytest.raises(model_bench.BenchError, match="gain_db"):
        model_bench.params_text("tt", {"gain_db": math.nan, "nf_db": 1.0, "ip1db_dbm": -23.0}, "x")


# --------------------------------------------------------------------------
#  Inputs
# --------------------------------------------------------------------------
def test_garbled_model_output_fails():
    with pytest.raises(model_bench.match.SizingError, match="nf_db is not a number"):
        model_bench.match.read_figures((CASES / "model_garbled.log").read_text(),
                                       model_bench.MODEL_FIGURES, "model run")


def test_missing_environment_fails(capsys):
    assert model_bench.main([], env={}) == 1
    assert "is not set" in capsys.readouterr().err
    assert model_bench.main(["--diff"], env={}) == 1
    assert "is not set" in capsys.readouterr().err
