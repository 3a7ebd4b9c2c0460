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
    assert (results_table.netlist_text("schematic", drawn, ["sagrin_decap", "sagrin_buffer"])
            == "extracted (esd, core), decap, buffer schematic")
    assert (results_table.source_text("drawn.s21_db", "configured", drawn, ["sagrin_buffer"])
            == "extracted (esd, core) as the drawn devices, buffer schematic")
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


# --------------------------------------------------------------------------
#  Zap stress and the three netlists, from the benches' logs
# --------------------------------------------------------------------------
CASES = ROOT / "tests" / "cases"
DRAWN = ["sagrin_esd", "sagrin_core", "sagrin_bias", "sagrin_clamp"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
ZAP_ROWS = [(name, "zapin.x", None, high, "V", False) for name, high in (
    ("m1_gate_zap", 3.2), ("zapin_m1", 1.5), ("zapin_m2", 1.5), ("zapin_m3", 1.5), ("zapin_m4", 1.5),
    ("zapin_mb", 1.5), ("zapin_rail", 3.0))]
NET_ROWS = [(f"{name}{form}", "x.y", low, high, unit, False)
            for name, low, high, unit in (("s11", None, -9, "dB"), ("s21", 10, None, "dB"),
                                          ("nf", None, 4.0, "dB"), ("stability", 1.0, None, ""))
            for form in ("", "_drawn", "_fullcap")]


def zap_run(tmp_path, folders=("tt", "ss_hot")):
    """A run's zapin logs: the tt case, and the ss_hot case in the other folders"""
    for folder in folders:
        (tmp_path / "zapin" / folder).mkdir(parents=True)
        case = "results_zapin_tt.log" if folder == "tt" else "results_zapin_ss_hot.log"
        (tmp_path / "zapin" / folder / "run.log").write_text((CASES / case).read_text())
    return tmp_path


def test_zapstress_known_answer(tmp_path):
    # M4 gate-drain: ss_hot the worst in PS, PD and ND, tt in NS (0.85 against 0.79)
    text = results_table.zapstress_table(zap_run(tmp_path), CORNERS, ZAP_ROWS, "signoff run x", DRAWN)
    lines = text.splitlines()
    assert lines[0] == "| Device | Stress | Limit (V) | PS | NS | PD | ND |"
    assert "| M4 | gate-drain | 1.5 | 0.87 / 0.97 (ss_hot) | 0.85 / 0.85 (tt) | 0.47 / 0.53 (ss_hot) | " \
           "2.18 / 2.35 (ss_hot) |" in lines
    assert "| Rail | VDD to VSS at the pins | 3.0 | 1.85 / 2.10 (ss_hot) | 0.00 / 0.00 (ss_hot) | " \
           "0.06 / 0.09 (ss_hot) | 1.89 / 2.15 (ss_hot) |" in lines
    assert "| M1 | gate-bulk | 3.2 | 4.04 / 4.47 (ss_hot) | 2.27 / 2.48 (ss_hot) | 2.27 / 2.48 (ss_hot) | " \
           "2.27 / 2.48 (ss_hot) |" in lines
    assert "| M1 | drain-source | 1.5 | 0.30 / 0.30 (tt) | 0.94 / 0.94 (tt) | 0.30 / 0.30 (tt) | " \
           "1.47 / 1.68 (ss_hot) |" in lines
    assert len([line for line in lines if line.startswith("| M")]) == 14
    assert "run: signoff run x" in lines[-1]
    assert "the extracted blocks (esd, core, bias, clamp) with the buffer on its schematic" in lines[-1]


def test_zapstress_tt_alone_sweeps_and_order(tmp_path):
    text = results_table.zapstress_table(zap_run(tmp_path / "a", ("tt",)), CORNERS, ZAP_ROWS, "run", DRAWN)
    assert "| M4 | gate-drain | 1.5 | 0.87 / 0.87 (tt) | 0.85 / 0.85 (tt) | 0.47 / 0.47 (tt) | " \
           "2.18 / 2.18 (tt) |" in text
    # A sweep's folder counts at its corner, and the corners' order does not move the worst
    swept = zap_run(tmp_path / "b", ("tt", "ss_hot_rclamp_1e-3"))
    text = results_table.zapstress_table(swept, list(reversed(CORNERS)), ZAP_ROWS, "run", DRAWN)
    assert "| M4 | gate-drain | 1.5 | 0.87 / 0.97 (ss_hot) | 0.85 / 0.85 (tt) | 0.47 / 0.53 (ss_hot) | " \
           "2.18 / 2.35 (ss_hot) |" in text


def test_tt_worst_cell_in_both_orders():
    points = [("tt", 0.87, ""), ("ss_hot", 0.97, "")]
    assert results_table.tt_worst_cell(points, None, None, "x") == "0.87 / 0.97 (ss_hot)"
    assert results_table.tt_worst_cell(points[::-1], None, None, "x") == "0.87 / 0.97 (ss_hot)"
    # against a min, the least; sweep points count at their corner
    points = [("tt cpad=8e-14", 15.6, ""), ("tt cpad=1e-13", 15.1, ""), ("ss_hot", 12.1, "")]
    assert results_table.tt_worst_cell(points, 10, None, "x") == "15.10 / 12.10 (ss_hot)"
    assert results_table.tt_worst_cell(points[::-1], 10, None, "x") == "15.10 / 12.10 (ss_hot)"
    assert results_table.tt_worst_cell(points, None, 20, "x") == "15.60 / 15.60 (tt)"
    with pytest.raises(results_table.TableError, match="row s21: no tt value"):
        results_table.tt_worst_cell(points[2:], 10, None, "row s21")


def zap_error(run):
    with pytest.raises(results_table.TableError) as caught:
        results_table.zapstress_table(run, CORNERS, ZAP_ROWS, "run", DRAWN)
    return str(caught.value)


def test_zapstress_missing_and_garbled_logs(tmp_path):
    assert "no zapin logs" in zap_error(tmp_path / "none")
    assert zap_error(zap_run(tmp_path / "a", ("ss_hot",))).endswith("zapin: no tt log")
    run = zap_run(tmp_path / "b")
    (run / "zapin" / "ff_cold").mkdir()
    assert zap_error(run).endswith("ff_cold/run.log: No such file or directory")
    (run / "zapin" / "nokit").mkdir()
    assert zap_error(run).endswith("zapin/nokit: not a corner of the limits (tt, ss_hot, ss_cold, ff_cold, ff_hot)")

    run = zap_run(tmp_path / "c")
    log = run / "zapin" / "ss_hot" / "run.log"
    text = log.read_text()
    log.write_text(text.replace("m4_vgd_nd_v = 2.34564e+00\n", ""))
    assert zap_error(run) == f"{log}: no m4_vgd_nd_v"
    log.write_text(text.replace("m4_vgd_nd_v = 2.34564e+00", "m4_vgd_nd_v = 2.34564e+0x"))
    assert zap_error(run) == f"{log}: m4_vgd_nd_v = '2.34564e+0x' is not a number"
    log.write_text(text.replace("m4_vgd_nd_v = 2.34564e+00", "m4_vgd_nd_v = nan"))
    assert zap_error(run) == f"{log}: m4_vgd_nd_v = 'nan' is not a number"
    log.write_text(text + "vdd_ps_v = 2.1e+00\n")
    assert zap_error(run) == f"{log}: vdd_ps_v printed twice"
    log.write_text(text)
    with pytest.raises(results_table.TableError, match="no row zapin_rail in the limits"):
        results_table.zapstress_table(run, CORNERS, ZAP_ROWS[:-1], "run", DRAWN)


def netlist_run(tmp_path):
    """drawn and fullcap logs at tt from the cases; drawn at ss_hot with a
    larger C_ESD and a smaller G1 than at tt"""
    for bench in ("drawn", "fullcap"):
        (tmp_path / bench / "tt").mkdir(parents=True)
        (tmp_path / bench / "tt" / "command.log").write_text((CASES / f"results_{bench}_tt.log").read_text())
    (tmp_path / "drawn" / "ss_hot").mkdir()
    (tmp_path / "drawn" / "ss_hot" / "command.log").write_text(
        (CASES / "results_drawn_tt.log").read_text().replace("cesd_ff = 98.01", "cesd_ff = 103.42")
        .replace("cg1_ff = 507.65", "cg1_ff = 480.10").replace("cesd_extracted_ff = 82.28", "cesd_extracted_ff = 86.90"))
    return tmp_path


NET_VALUES = {
    "s11": [("tt cpad=8e-14", -18.69, ""), ("tt cpad=1e-13", -22.87, ""), ("ss_hot cpad=8e-14", -17.70, "")],
    "s21": [("tt", 15.60, ""), ("ss_hot", 12.10, "")], "nf": [("tt", 1.63, ""), ("ss_hot", 2.20, "")],
    "stability": [("ss_hot", 30.0, ""), ("tt", 24.54, "")],
    "s11_drawn": [("tt", -19.33, "")], "s21_drawn": [("ss_hot", 12.9, ""), ("tt", 15.65, "")],
    "nf_drawn": [("tt", 1.69, "")], "stability_drawn": [("tt", 19.89, ""), ("ss_hot", 18.0, "")],
    "s11_fullcap": [("tt", -14.07, "")], "s21_fullcap": [("tt", 14.70, "")],
    "nf_fullcap": [("tt", 1.90, "")], "stability_fullcap": [("tt", 24.25, "")]}


def test_netlists_known_answer(tmp_path):
    text = results_table.netlists_table(NET_ROWS, NET_VALUES, netlist_run(tmp_path), CORNERS, "signoff run x")
    lines = text.splitlines()
    assert lines[0] == "| Figure | Unit | Limit | Extracted (sp, noise) | Drawn devices (drawn) | " \
                       "pre_layout=1 bound (fullcap) |"
    assert "| S11, worst over the band and pads | dB | <= -9 | -18.69 / -17.70 (ss_hot) | " \
           "-19.33 / -19.33 (tt) | -14.07 / -14.07 (tt) |" in lines
    assert "| S21 at 2.45 GHz | dB | >= 10 | 15.60 / 12.10 (ss_hot) | 15.65 / 12.90 (ss_hot) | " \
           "14.70 / 14.70 (tt) |" in lines
    assert "| NF at 2.45 GHz | dB | <= 4 | 1.63 / 2.20 (ss_hot) | 1.69 / 1.69 (tt) | 1.90 / 1.90 (tt) |" in lines
    # K against a min: at signoff's netlist tt is the least, at the drawn devices ss_hot
    assert "| K min, 0.1 to 10 GHz |  | >= 1 | 24.54 / 24.54 (tt) | 19.89 / 18.00 (ss_hot) | " \
           "24.25 / 24.25 (tt) |" in lines
    # signoff's capacitances from the drawn log's _extracted_ff, each form's from its own log
    assert "| G1's capacitance | fF | reported | 512.73 / 512.73 (tt) | 507.65 / 507.65 (tt) | " \
           "588.96 / 588.96 (tt) |" in lines
    assert "| C_ESD | fF | reported | 82.28 / 86.90 (ss_hot) | 98.01 / 103.42 (ss_hot) | " \
           "110.14 / 110.14 (tt) |" in lines
    assert "run: signoff run x" in lines[-1]


def test_netlists_missing_inputs(tmp_path):
    run = netlist_run(tmp_path)
    values = {k: v for k, v in NET_VALUES.items() if k != "nf_drawn"}
    with pytest.raises(results_table.TableError, match="values.csv: no values of row nf_drawn"):
        results_table.netlists_table(NET_ROWS, values, run, CORNERS, "run")
    values = dict(NET_VALUES, s21=[("ss_hot", 12.1, "")])
    with pytest.raises(results_table.TableError, match="values.csv, row s21: no tt value"):
        results_table.netlists_table(NET_ROWS, values, run, CORNERS, "run")
    log = run / "drawn" / "ss_hot" / "command.log"
    log.write_text(log.read_text().replace("cg1_extracted_ff = 512.73", "cg1_extracted_ff = ?"))
    with pytest.raises(results_table.TableError, match="cg1_extracted_ff = '\\?' is not a number"):
        results_table.netlists_table(NET_ROWS, NET_VALUES, run, CORNERS, "run")
    log.write_text(log.read_text().replace("cg1_extracted_ff = ?\n", ""))
    with pytest.raises(results_table.TableError, match="ss_hot/command.log: no cg1_extracted_ff"):
        results_table.netlists_table(NET_ROWS, NET_VALUES, run, CORNERS, "run")
    log.unlink()
    with pytest.raises(results_table.TableError, match="ss_hot/command.log: No such file"):
        results_table.netlists_table(NET_ROWS, NET_VALUES, run, CORNERS, "run")
    log.parent.rmdir()
    (run / "fullcap" / "tt" / "command.log").unlink()
    with pytest.raises(results_table.TableError, match="fullcap/tt/command.log: No such file"):
        results_table.netlists_table(NET_ROWS, NET_VALUES, run, CORNERS, "run")


def test_main_registers_both_tables(tmp_path, monkeypatch):
    calls = {}
    for name in ("table", "corner_table", "block_table", "pending_table", "model_table", "currents_table"):
        monkeypatch.setattr(results_table, name, lambda *a, name=name: name)
    monkeypatch.setattr(results_table, "rows_of", lambda config: ZAP_ROWS)
    monkeypatch.setattr(results_table, "read_values", lambda path: NET_VALUES)
    monkeypatch.setattr(results_table, "drawn_cells", lambda config: DRAWN)
    monkeypatch.setattr(results_table, "schematic_cells", lambda config: ["sagrin_buffer"])
    monkeypatch.setattr(results_table, "zapstress_table",
                        lambda *a: calls.setdefault("zapstress", a) and "zap body")
    monkeypatch.setattr(results_table, "netlists_table",
                        lambda *a: calls.setdefault("netlists", a) and "netlists body")
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- results_table.py:zapstress -->\n<!-- /results_table.py:zapstress -->\n"
                   "<!-- results_table.py:netlists -->\nold\n<!-- /results_table.py:netlists -->\n")
    values = tmp_path / "spec" / "values.csv"
    assert results_table.main(["--values", str(values), "--run", "r", "--update", str(doc)]) == 0
    assert doc.read_text() == ("<!-- results_table.py:zapstress -->\nzap body\n<!-- /results_table.py:zapstress -->\n"
                               "<!-- results_table.py:netlists -->\nnetlists body\n"
                               "<!-- /results_table.py:netlists -->\n")
    assert calls["zapstress"][0] == values.parent and calls["zapstress"][3] == "r"
    assert calls["netlists"][2] == values.parent and calls["netlists"][4] == "r"


# --------------------------------------------------------------------------
#  Currents of func
# --------------------------------------------------------------------------
def func_run(tmp_path, corners):
    """func logs with a figure set a corner; ss_hot's differ from tt's in every column"""
    figures = {"tt": (4.009, 1.997, 0.512, 0.598, 7.45), "ss_hot": (3.886, 1.908, 0.401, 0.655, 6.83)}
    for corner in corners:
        folder = tmp_path / "spec" / "func" / corner
        folder.mkdir(parents=True)
        icore, ifol, rest, viref, power = figures[corner]
        (folder / "run.log").write_text(
            f"icore_ma = {icore:e}\nifol_ma = {ifol:e}\nisup_rest_ma = {rest:e}\n"
            f"iref_pin_v = {viref:e}\npower_mw = {power:e}\n")
    return tmp_path / "spec"


def test_currents_known_answer(tmp_path):
    text = results_table.currents_table(func_run(tmp_path, ("tt", "ss_hot")), CORNERS, "run y")
    lines = text.splitlines()
    assert lines[0] == "| Corner | Core (mA) | Follower (mA) | Rest of the supply (mA) | IREF pin (V) | Power (mW) |"
    assert lines[2] == "| tt | 4.009 | 1.997 | 0.512 | 0.598 | 7.45 |"
    assert lines[3] == "| ss_hot | 3.886 | 1.908 | 0.401 | 0.655 | 6.83 |"
    assert "run: run y" in lines[-1]


def test_currents_missing_figure_and_log(tmp_path):
    spec_dir = func_run(tmp_path / "a", ("tt",))
    log = spec_dir / "func" / "tt" / "run.log"
    log.write_text(log.read_text().replace("ifol_ma", "ifol_x"))
    with pytest.raises(results_table.TableError, match="ifol_ma"):
        results_table.currents_table(spec_dir, CORNERS, "run")
    with pytest.raises(results_table.TableError, match="no func logs"):
        results_table.currents_table(tmp_path / "b", CORNERS, "run")


def test_main_differential_tables_under_their_own_markers(tmp_path, monkeypatch):
    calls = {}
    for name in ("table", "corner_table", "model_table"):
        monkeypatch.setattr(results_table, name, lambda *a, name=name: name)
    for name in ("zapstress_table", "currents_table", "block_table", "pending_table"):
        monkeypatch.setattr(results_table, name, lambda *a, name=name: pytest.fail(f"{name} called"))
    monkeypatch.setattr(results_table, "rows_of", lambda config: calls.setdefault("config", config) and ZAP_ROWS)
    monkeypatch.setattr(results_table, "read_values", lambda path: NET_VALUES)
    monkeypatch.setattr(results_table, "drawn_cells", lambda config: DRAWN)
    monkeypatch.setattr(results_table, "schematic_cells", lambda config: ["sagrin_buffer"])
    monkeypatch.setattr(results_table, "netlists_table",
                        lambda *a, caps=True: calls.setdefault("caps", caps) is not None and "diff netlists")
    doc = tmp_path / "datasheet.md"
    doc.write_text("<!-- results_table.py:netlists -->\nsingle\n<!-- /results_table.py:netlists -->\n"
                   "<!-- results_table.py:diff_netlists -->\n<!-- /results_table.py:diff_netlists -->\n")
    values = tmp_path / "spec" / "values.csv"
    assert results_table.main(["--values", str(values), "--config", "signoff/sagrin_diff.toml",
                               "--diff", "--update", str(doc)]) == 0
    assert doc.read_text() == ("<!-- results_table.py:netlists -->\nsingle\n<!-- /results_table.py:netlists -->\n"
                               "<!-- results_table.py:diff_netlists -->\ndiff netlists\n"
                               "<!-- /results_table.py:diff_netlists -->\n")
    assert calls["config"] == "signoff/sagrin_diff.toml" and calls["caps"] is False
