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
    assert line_of(text, "s21") == "| s21 | sp.s21_db | >= 10 | dB | 14.5 | 11 | ss_hot | schematic | run |"
    assert line_of(text, "nf") == "| nf | noise.nf_db | <= 4 | dB | 2.5 | 3.2 | ss_hot | schematic | run |"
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
    assert "| nf_penalty | nfpen.penalty_db | <= 0.5 | dB | 0.32 | 0.32 | tt | schematic, both variants | run |" in text
    assert "| s21 | sp.s21_db | >= 10 | dB | 13.4 | 13.4 | tt | extracted | run |" in text


def test_netlist_named_from_the_drawn_cells():
    drawn = ["sagrin_esd", "sagrin_core"]
    assert results_table.netlist_text("schematic", drawn) == "extracted (esd, core), buffer schematic"
    assert results_table.netlist_text("configured", drawn) == "extracted (the deck's blocks)"
    assert results_table.netlist_text("schematic", []) == "schematic"
    rows = [("s21", "sp.s21_db", 10, None, "dB", False)]
    text = results_table.table(rows, {"s21": [("tt", 13.4, "schematic")]}, "run", drawn)
    assert "| tt | extracted (esd, core), buffer schematic |" in text


def test_corner_table_takes_each_corners_worst():
    # s11 swept over cpad at tt: the worst of -16.7 and -21.8 is -16.7; ss_hot
    # and samples at tt count at their corner; a corner with no point is empty.
    rows = [("s11", "sp.s11_max_db", None, -9, "dB", False), ("s21", "sp.s21_db", 10, None, "dB", False),
            ("gain", "model.gain_db", 10, None, "dB", False)]
    values = {"s11": [("tt cpad=8e-14", -16.7, "schematic"), ("tt cpad=1e-13", -21.8, "schematic"),
                      ("ss_hot cpad=8e-14", -17.7, "schematic")],
              "s21": [("tt sample 2", 13.9, "schematic"), ("tt", 14.4, "schematic"),
                      ("ss_hot", 11.5, "schematic")],
              "gain": [("tt", 14.4, "configured")]}
    text = results_table.corner_table(rows, values, corners=("tt", "ss_hot", "ff_cold"))
    assert line_of(text, "s11") == "| s11 | <= -9 | dB | -16.7 | -17.7 |  | schematic |"
    assert line_of(text, "s21") == "| s21 | >= 10 | dB | 13.9 | 11.5 |  | schematic |"
    assert line_of(text, "gain").endswith("| model (Icarus), its table from the extracted blocks |")


def test_update_between_markers():
    text = "a\n<!-- results_table.py:corners -->\nold\n<!-- /results_table.py:corners -->\nb\n"
    assert results_table.update(text, "corners", "new", "x.md") == \
        "a\n<!-- results_table.py:corners -->\nnew\n<!-- /results_table.py:corners -->\nb\n"
    empty = "<!-- results_table.py:corners -->\n<!-- /results_table.py:corners -->\n"
    assert results_table.update(empty, "corners", "t", "x.md") == \
        "<!-- results_table.py:corners -->\nt\n<!-- /results_table.py:corners -->\n"
    with pytest.raises(results_table.TableError, match="one pair"):
        results_table.update("no markers", "corners", "new", "x.md")


def test_worst_between_two_limits_in_both_orders():
    # 9 to 11: 9.3 has 0.3 of margin, 10.9 has 0.1, so 10.9 is the worst
    points = [("tt sample 1", 9.3, "layout"), ("tt sample 2", 10.9, "layout"), ("tt", 10.0, "layout")]
    assert results_table.worst(points, 9, 11)[1] == 10.9
    assert results_table.worst(list(reversed(points)), 9, 11)[1] == 10.9
    assert results_table.worst([("a", 9.05, ""), ("b", 10.9, "")], 9, 11)[1] == 9.05


def test_block_table_and_its_missing_inputs(tmp_path):
    config = tmp_path / "sagrin_x.toml"
    corners = "".join(f'[[corner]]\nname = "{c}"\n' for c in ("tt", "ss_hot", "ff_cold"))
    config.write_text('[library]\ncells = ["sagrin_x"]\n[[spec]]\nname = "c_x"\nfigure = "b.c_ff"\n'
                      'max = 90\nunit = "fF"\n' + corners)
    run = tmp_path / "out" / "sagrin_x"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nc_x,ss_hot,85.0,fF,layout\nc_x,tt,82.5,fF,layout\n")
    with pytest.raises(results_table.TableError, match="no figures"):
        results_table.block_table([config], tmp_path / "out")
    (run / "report.json").write_text('{"figures": {"sagrin_x.area_um2": 451.46}}')
    text = results_table.block_table([config], tmp_path / "out")
    assert "| sagrin_x | c_x | <= 90 | fF | 82.5 | 85 |  | 451.5 |" in text
    (run / "report.json").write_text('{"figures": {}}')
    with pytest.raises(results_table.TableError, match="no sagrin_x.area_um2"):
        results_table.block_table([config], tmp_path / "out")


def test_pending_table(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("a:spec:x    unmet: 4.3 V | 4.8 V\n\nmodel   not built yet\n")
    assert results_table.pending_table(pending).splitlines()[2:] == [
        "| a:spec:x | unmet: 4.3 V / 4.8 V |", "| model | not built yet |"]
    pending.write_text("lonely\n")
    with pytest.raises(results_table.TableError, match="line 1"):
        results_table.pending_table(pending)
    with pytest.raises(results_table.TableError, match="No such file"):
        results_table.pending_table(tmp_path / "absent")


def test_model_table_and_its_garbled_input(tmp_path):
    for corner, gain in (("tt", 14.43), ("ss_hot", 11.5376)):
        (tmp_path / corner).mkdir()
        (tmp_path / corner / f"{corner}.params").write_text(
            f"# {corner}.params\ngain_db {gain} dB S21\nnf_db 1.6 dB NF\nip1db_dbm -23.0 dBm P1dB\n")
    text = results_table.model_table(tmp_path, corners=("tt", "ss_hot"))
    assert text.splitlines()[2:] == ["| tt | 14.4300 | 1.6000 | -23.0000 |",
                                     "| ss_hot | 11.5376 | 1.6000 | -23.0000 |"]
    (tmp_path / "tt" / "tt.params").write_text("gain_db 14.43 dB\nnf_db x dB\nip1db_dbm -23 dBm\n")
    with pytest.raises(results_table.TableError, match="nf_db = 'x' is not a number"):
        results_table.model_table(tmp_path, corners=("tt",))
    (tmp_path / "tt" / "tt.params").write_text("gain_db 14.43 dB\n")
    with pytest.raises(results_table.TableError, match="no nf_db, ip1db_dbm"):
        results_table.model_table(tmp_path, corners=("tt",))
    with pytest.raises(results_table.TableError, match="No such file"):
        results_table.model_table(tmp_path, corners=("ff_cold",))
