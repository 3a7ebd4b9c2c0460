# ==========================================================================
#  test_plots.py  Readers of the datasheet plots
# ==========================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
spec = importlib.util.spec_from_file_location("plots", ROOT / "docs" / "plots.py")
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)

SP = plots.CURVES["sp"][1]
P1DB = plots.CURVES["p1db"][1]


# --------------------------------------------------------------------------
#  Curve files
# --------------------------------------------------------------------------
def test_sp_curve_known_answer():
    data = plots.read_curve(CASES / "sp_curves.txt", SP)
    assert data["frequency"] == [1.5e9, 2.45e9, 3.5e9]
    assert data["s11_curve_db"] == [-2.5, -27.5, -4.0]
    assert data["s21_curve_db"] == [-3.5, 14.43, 6.25]


def test_p1db_curve_known_answer():
    data = plots.read_curve(CASES / "p1db_gain.txt", P1DB)
    assert data["dbm"] == [-40, -30, -22]
    assert data["gain_db"] == [14.421, 14.2732, 13.1321]


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="no such curve file"):
        plots.read_curve(tmp_path / "sp_curves.txt", SP)


def test_garbled_row_fails():
    with pytest.raises(plots.PlotError, match=r"sp_garbled.txt:3: 2 values, expected 3"):
        plots.read_curve(CASES / "sp_garbled.txt", SP)


def test_falling_scale_fails():
    with pytest.raises(plots.PlotError, match="frequency does not rise"):
        plots.read_curve(CASES / "sp_falling.txt", SP)


@pytest.mark.parametrize("text, message", [
    ("", "empty curve file"),
    ("time vp\n1e-9 0.5\n", "header time vp, expected frequency"),
    ("frequency s11_curve_db s21_curve_db\n1e9 -3 x\n2e9 -4 5\n", "'x' is not a number"),
    ("frequency s11_curve_db s21_curve_db\n1e9 -3 nan\n2e9 -4 5\n", "'nan' is not finite"),
    ("frequency s11_curve_db s21_curve_db\n1e9 -3 4\n", "1 rows, expected at least 2"),
])
def test_unreadable_curve_fails(tmp_path, text, message):
    path = tmp_path / "sp_curves.txt"
    path.write_text(text)
    with pytest.raises(plots.PlotError, match=message):
        plots.read_curve(path, SP)


# --------------------------------------------------------------------------
#  Figures from a run log
# --------------------------------------------------------------------------
def test_figure_known_answer():
    assert plots.read_figure(CASES / "p1db_run.log", "ip1db_dbm") == pytest.approx(-23.00240418)


def test_figure_missing_fails(tmp_path):
    with pytest.raises(plots.PlotError, match="ip1db_dbm printed 0 times"):
        plots.read_figure(CASES / "p1db_no_bracket.log", "ip1db_dbm")
    with pytest.raises(plots.PlotError, match="no such run log"):
        plots.read_figure(tmp_path / "run.log", "ip1db_dbm")


def test_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ip1db_dbm = -23\nip1db_dbm = -22\n")
    with pytest.raises(plots.PlotError, match="printed 2 times"):
        plots.read_figure(log, "ip1db_dbm")


# --------------------------------------------------------------------------
#  Run folders
# --------------------------------------------------------------------------
def test_bench_found_in_either_root(tmp_path):
    one, two = tmp_path / "sagrin.sim.sp", tmp_path / "sagrin.sim.noise"
    (one / "spec" / "sp").mkdir(parents=True)
    (two / "spec" / "noise").mkdir(parents=True)
    assert plots.bench_root([one, two], "noise") == two
    assert plots.bench_root([two, one], "sp") == one


def test_bench_in_two_roots_fails(tmp_path):
    one, two = tmp_path / "a", tmp_path / "b"
    (one / "spec" / "sp").mkdir(parents=True)
    (two / "spec" / "sp").mkdir(parents=True)
    with pytest.raises(plots.PlotError, match="more than one run"):
        plots.bench_root([one, two], "sp")


def test_missing_run_folder_fails(tmp_path, capsys):
    assert plots.main([str(tmp_path / "absent")]) == 2
    assert "absent: no such run folder" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path):
    run = tmp_path / "run"
    (run / "spec" / "sp" / "tt").mkdir(parents=True)
    (run / "spec" / "sp" / "tt" / "sp_curves.txt").write_text((CASES / "sp_curves.txt").read_text())
    root, curves = plots.corner_curves([run], "sp", ["tt"])
    assert root == run and curves["tt"]["s21_curve_db"][1] == 14.43
    with pytest.raises(plots.PlotError, match=r"ss_hot[/\\]sp_curves.txt: no such curve file"):
        plots.corner_curves([run], "sp", ["tt", "ss_hot"])


def test_limits_from_the_configuration():
    corners, rows = plots.config_rows()
    assert corners[0] == "tt" and len(corners) == 5
    assert plots.limit({"s21": {"name": "s21", "min": 10}}, "s21") == 10
    with pytest.raises(plots.PlotError, match="no single min or max"):
        plots.limit({"odd": {"name": "odd", "min": 1, "max": 2}}, "odd")
    with pytest.raises(plots.PlotError, match="no single min or max"):
        plots.limit(rows, "nokit_row")


def test_run_param_takes_the_last_line(tmp_path):
    assert plots.run_param(CASES / "sp_run.sp", "cpad") == 1.2e-13
    assert plots.run_param(CASES / "sp_run.sp", "cload") == 1.5e-13
    with pytest.raises(plots.PlotError, match="no .param qlg"):
        plots.run_param(CASES / "sp_run.sp", "qlg")
    with pytest.raises(plots.PlotError, match="no such run deck"):
        plots.run_param(tmp_path / "run.sp", "cpad")


def test_differential_run_without_its_benches_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert plots.main(["--diff", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "no spec/sp under" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
