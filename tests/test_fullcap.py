# ==========================================================================
#  test_fullcap.py  Tests of the full-capacitance bench's own code
# ==========================================================================

import importlib.util
from pathlib import Path

import pytest

import bench_harness as harness

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fullcap"
spec = importlib.util.spec_from_file_location("fullcap", ROOT / "benches" / "fullcap.py")
fullcap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fullcap)


# --------------------------------------------------------------------------
#  pre_layout restored
# --------------------------------------------------------------------------
def test_restores_every_pre_layout_0():
    text, counts = fullcap.full_capacitance((CASES / "cells.spice").read_text())
    assert counts == {"sagrin_core": 2, "sagrin_esd": 1}
    assert "pre_layout=0 " not in text and "PRE_LAYOUT = 0 " not in text
    assert text.count("pre_layout=1 rfmode=1") == 1
    assert "PRE_LAYOUT = 1 rfmode=1" in text
    # other values, devices and capacitors untouched
    assert "pre_layout=0.5" in text
    assert "C0 G1 VSS 1.5f" in text
    assert "XM3 VDD IN ISNK VSS sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1" in text


def test_schematic_netlist_fails():
    with pytest.raises(fullcap.FullCapError, match="no MOS at pre_layout=0"):
        fullcap.full_capacitance((CASES / "schematic.spice").read_text())
    with pytest.raises(fullcap.FullCapError, match="no MOS at pre_layout=0"):
        fullcap.full_capacitance("")


def test_device_outside_subcircuit_fails():
    with pytest.raises(fullcap.FullCapError, match="outside a subcircuit"):
        fullcap.full_capacitance((CASES / "outside.spice").read_text())


# --------------------------------------------------------------------------
#  Worst pad
# --------------------------------------------------------------------------
def test_worst_s11_both_orders():
    assert fullcap.worst_s11({80e-15: -11.0, 100e-15: -9.8, 120e-15: -8.7}) == (-8.7, 120e-15)
    assert fullcap.worst_s11({120e-15: -14.0, 100e-15: -12.0, 80e-15: -9.5}) == (-9.5, 80e-15)
    assert fullcap.worst_s11({80e-15: -20.0, 120e-15: -20.5}) == (-20.0, 80e-15)


def test_worst_s11_of_nothing_fails():
    with pytest.raises(fullcap.FullCapError, match="no S11"):
        fullcap.worst_s11({})


# --------------------------------------------------------------------------
#  Inputs
# --------------------------------------------------------------------------
def test_missing_environment_fails(tmp_path):
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(fullcap.model.BenchError, match="SIGNOFF_CPAD is not set"):
        fullcap.run(env)


def test_missing_netlist_fails(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CPAD": "1e-13"}
    with pytest.raises(fullcap.match.SizingError, match="can't be read"):
        fullcap.run(env)


def test_garbled_figure_fails():
    with pytest.raises(fullcap.match.SizingError, match="s21_db is not a number"):
        fullcap.match.read_figures((CASES / "sp_garbled.log").read_text(), fullcap.SP_FIGURES,
                                   "sp_garbled.log")


def test_main_reports_error(tmp_path, capsys):
    assert fullcap.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "fullcap: error:" in capsys.readouterr().err


# --------------------------------------------------------------------------
#  Input capacitances (benches/cin.sp over tests/cases/cin_fixture.sp)
# --------------------------------------------------------------------------
def test_cin_known_answers_both_ways(tmp_path):
    figures, _ = harness.run(tmp_path / "a", "cin")
    assert figures["cg1_ff"] == pytest.approx(400.0, rel=1e-3)
    assert figures["cesd_ff"] == pytest.approx(110.0, rel=1e-3)
    figures, _ = harness.run(tmp_path / "b", "cin", params={"cg1": "110f", "cesd": "400f"})
    assert figures["cg1_ff"] == pytest.approx(110.0, rel=1e-3)
    assert figures["cesd_ff"] == pytest.approx(400.0, rel=1e-3)


def test_cin_missing_source_gives_no_figure(tmp_path):
    figures, _ = harness.run(tmp_path, "cin", drop=("Vrf",), clean=False)
    assert "cesd_ff" not in figures and "cg1_ff" not in figures
