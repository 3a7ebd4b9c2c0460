# ==========================================================================
#  test_results_table.py  Known answers of the results table
# ==========================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("results_table", ROOT / "docs" / "results_table.py")
results_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results_table)

ROWS = [("s21", "sp.s21_db", 10, None, "dB", False), ("nf", "noise.nf_db", None, 4.0, "dB", False),
        ("model_s21", "model.s21_error_db", None, 0.5, "dB", False)]


def line_of(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} "))


def test_worst_is_on_the_failing_side():
    text = results_table.table(ROWS, results_table.read_values(ROOT / "tests" / "cases" / "results_values.csv"), "run")
    # S21 has a min: its worst is the least (11.0 at ss_hot); NF has a max: the greatest (3.2 at ss_hot).
    assert line_of(text, "s21") == "| s21 | sp.s21_db | >= 10 | dB | 14.5 | 11 | ss_hot | schematic |"
    assert line_of(text, "nf") == "| nf | noise.nf_db | <= 4 | dB | 2.5 | 3.2 | ss_hot | schematic |"
    assert "| model_s21 | model.s21_error_db | <= 0.5 | dB | not measured |" in line_of(text, "model_s21")


def test_worst_in_both_orders():
    low_first = [("ss_hot", 11.0, "schematic"), ("tt", 14.5, "schematic")]
    assert results_table.worst(low_first, 10, None)[0] == "ss_hot"
    assert results_table.worst(list(reversed(low_first)), 10, None)[0] == "ss_hot"
    assert results_table.worst(low_first, None, 4)[0] == "tt"
    assert results_table.worst(list(reversed(low_first)), None, 4)[0] == "tt"


def test_missing_and_garbled_input_fail(tmp_path):
    with pytest.raises(results_table.TableError, match="No such file"):
        results_table.read_values(tmp_path / "absent.csv")
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("row,where,value,unit,netlist\ns21,tt,fourteen,dB,schematic\n")
    with pytest.raises(results_table.TableError, match="line 2"):
        results_table.read_values(garbled)
    empty = tmp_path / "empty.csv"
    empty.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(results_table.TableError, match="measured nothing"):
        results_table.read_values(empty)


def test_nfpen_is_named_schematic_whatever_the_run_says():
    rows = [("nf_penalty", "nfpen.penalty_db", None, 0.5, "dB", False),
            ("s21", "sp.s21_db", 10, None, "dB", False)]
    values = {"nf_penalty": [("tt", 0.32, "configured")], "s21": [("tt", 13.4, "extracted")]}
    text = results_table.table(rows, values, "run")
    assert "| nf_penalty | nfpen.penalty_db | <= 0.5 | dB | 0.32 | 0.32 | tt | schematic, both variants |" in text
    assert "| s21 | sp.s21_db | >= 10 | dB | 13.4 | 13.4 | tt | extracted |" in text


def test_netlist_named_from_the_drawn_cells():
    drawn = ["sagrin_esd", "sagrin_core"]
    assert results_table.netlist_text("schematic", drawn) == "extracted (esd, core), buffer schematic"
    assert results_table.netlist_text("configured", drawn) == "extracted (the deck's blocks)"
    assert results_table.netlist_text("schematic", []) == "schematic"
    rows = [("s21", "sp.s21_db", 10, None, "dB", False)]
    text = results_table.table(rows, {"s21": [("tt", 13.4, "schematic")]}, "run", drawn)
    assert "| tt | extracted (esd, core), buffer schematic |" in text
