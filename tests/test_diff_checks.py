# ==========================================================================
#  test_diff_checks.py  Tests of the differential self-consistency record
# ==========================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "diff_checks"
spec = importlib.util.spec_from_file_location("diff_checks", ROOT / "docs" / "diff_checks.py")
checks = importlib.util.module_from_spec(spec)
spec.loader.exec_module(checks)


def figures(name, benches=checks.BENCHES):
    return checks.run_figures(CASES / name, benches)


def test_figures_of_the_tt_folders():
    f = figures("single")
    # the swept folder (tt_cpad_8e-14) is not tt's own; a line with words is no figure
    assert checks.number(f, "sp.s21_db") == 15.618 and checks.number(f, "sp.s11_max_db") == -18.83
    assert checks.number(f, "nfpen.penalty_db") == 0.2262
    assert checks.number(f, "p1db.ip1db_dbm") == -23.986 and "p1db.gain at -40 dBm" not in f
    # a post script's log is read beside the deck's
    assert checks.number(figures("diff"), "sp.s21_db") == 16.058


def test_known_differences():
    rows = {r[0]: r for r in checks.compare(figures("single"), figures("diff"))}
    # Sdd21 0.44 dB above, out of 0.1 dB; ip1db 2.654 dB above, 0.346 short of 3
    assert rows["sp.s21_db"][4] == pytest.approx(0.440, abs=1e-9) and not rows["sp.s21_db"][6]
    assert rows["noise.nf_db"][4] == pytest.approx(-0.0269, abs=1e-9) and rows["noise.nf_db"][6]
    assert rows["p1db.ip1db_dbm"][4] == pytest.approx(2.654, abs=1e-9)
    assert rows["p1db.ip1db_dbm"][5] == 3.0 and not rows["p1db.ip1db_dbm"][6]


def test_compare_is_signed_in_both_orders():
    single, diff = figures("single"), figures("diff")
    forward = {r[0]: r[4] for r in checks.compare(single, diff)}
    backward = {r[0]: r[4] for r in checks.compare(diff, single)}
    assert all(forward[k] == pytest.approx(-backward[k]) for k in forward)


def test_dead_half_against_the_sound_chip():
    sound = {"sp.s21_db": 16.058, "func.gain_db": 15.972}
    dead = {"sp.s21_db": 9.837, "func.gain_db": 9.754}
    rows = checks.dead_half(sound, dead)
    assert [round(r[3], 3) for r in rows] == [-6.221, -6.218]
    assert [round(r[3], 3) for r in checks.dead_half(dead, sound)] == [6.221, 6.218]


def test_figure_in_one_run_only_fails():
    single = figures("single")
    diff = figures("diff", ("sp", "noise", "func", "p1db"))
    with pytest.raises(checks.CheckError, match="nfpen.penalty_db is in one chip's run only"):
        checks.compare(single, diff)


def test_garbled_and_missing_runs_fail(tmp_path):
    garbled = figures("garbled", ("sp",))
    with pytest.raises(checks.CheckError, match="sp.s21_db = '1.60x58e\\+01' is not a number"):
        checks.compare(garbled, garbled)
    with pytest.raises(checks.CheckError, match="bench noise printed no figure"):
        figures("garbled", ("noise",))
    with pytest.raises(checks.CheckError, match="no log of bench nfpen"):
        figures("garbled", ("sp", "nfpen"))
    with pytest.raises(checks.CheckError, match="no log of bench sp"):
        checks.run_figures(tmp_path, ("sp",))
    with pytest.raises(checks.CheckError, match="no sp.s21_db"):
        checks.dead_half({"func.gain_db": 1.0}, {"func.gain_db": 1.0, "sp.s21_db": 2.0})
