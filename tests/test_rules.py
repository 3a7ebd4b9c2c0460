# ==========================================================================
#  test_rules.py  Known answers for layout/rules.py (LU.b, wide metal, vias)
# ==========================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))

import klayout.db as db  # noqa: E402
import rules  # noqa: E402
from layout_cases import case_gds  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "rules")
EXTRA = {"nSD": (7, 0)}


def draw(layout, top, words):
    """layer x1 y1 x2 y2, um"""
    number, datatype = rules.LAYERS.get(words[0]) or EXTRA[words[0]]
    x1, y1, x2, y2 = (float(v) for v in words[1:])
    top.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))


def build(name, tmp_path):
    return case_gds(os.path.join(CASES, name + ".shapes"), tmp_path / (name + ".gds"), draw)


def found(name, tmp_path):
    return [f[0] for f in rules.check(build(name, tmp_path))]


@pytest.mark.parametrize("name, expect", [
    ("lub_near", []),
    ("lub_far", ["LU.b"]),
    ("lub_far_left", ["LU.b"]),
    ("lub_in_well", []),
    ("lub_tie_no_contact", ["LU.b"]),
    ("m1_wide_ok", []),
    ("m1_wide_close", ["wide.Metal1"]),
    ("m1_wide_close_left", ["wide.Metal1"]),
    ("m1_narrow", []),
    ("m1_short_run", []),
    ("m1_long_run", ["wide.Metal1"]),
    ("m2_wide_ok", []),
    ("m2_wide_close", ["wide.Metal2"]),
    ("m3_huge_ok", []),
    ("m3_huge_close", ["wide.Metal3"]),
    ("tm2_ok", []),
    ("tm2_close", ["wide.TopMetal2"]),
    ("tv2_inside", []),
    ("tv2_out_of_tm2", ["TV2.d"]),
    ("tv2_out_of_tm1", ["TV2.c"]),
    ("via1_out_of_m2", ["Via1.Metal2"]),
    ("via1_alone", ["V1.c", "Via1.Metal2"]),
    ("tv1_two_one_out", ["TV1.d"]),
    ("tv1_two_one_out_swapped", ["TV1.d"]),
])
def test_known_answer(name, expect, tmp_path):
    assert found(name, tmp_path) == expect


def test_place_is_the_violation(tmp_path):
    """The reported place lies in the gap, not at the origin."""
    (rule, x, y, detail), = rules.check(build("m1_wide_close", tmp_path))
    assert 0.4 <= x <= 0.61 and 0 <= y <= 5
    assert "0.210 um" in detail


def test_far_n_plus_is_located(tmp_path):
    (rule, x, y, _), = rules.check(build("lub_far", tmp_path))
    assert 0 <= x <= 2 and 0 <= y <= 2


@pytest.mark.parametrize("name, x_out", [
    ("tv1_two_one_out", 4.99),
    ("tv1_two_one_out_swapped", 5.01),
])
def test_via_out_is_the_one_named(name, x_out, tmp_path):
    """Of two vias, the one out of its metal is reported, at its centre."""
    (rule, x, y, detail), = rules.check(build(name, tmp_path))
    assert abs(x - x_out) < 1e-6 and abs(y - 1.01) < 1e-6
    assert detail == "TopVia1 0.420 x 0.420 um not wholly inside TopMetal1"


def test_via_out_below_is_located(tmp_path):
    (rule, x, y, _), = rules.check(build("tv2_out_of_tm2", tmp_path))
    assert abs(x - 2.45) < 1e-6 and abs(y - 1.125) < 1e-6


def test_both_files_in_both_orders(tmp_path, capsys):
    good = build("m1_wide_ok", tmp_path)
    bad = build("m1_wide_close", tmp_path)
    assert rules.main([good, bad]) == 1
    assert rules.main([bad, good]) == 1
    assert rules.main([good]) == 0
    out = capsys.readouterr().out
    assert "wide.Metal1 at (" in out


def test_missing_layout_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "nothing.gds")]) == 2
    assert "no such layout" in capsys.readouterr().err


def test_garbled_layout_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    assert rules.main([str(path)]) == 2
    assert "unreadable" in capsys.readouterr().err


def test_empty_layout_fails(tmp_path, capsys):
    assert rules.main([build("empty", tmp_path)]) == 2
    assert "no shapes" in capsys.readouterr().err


def test_no_arguments_fails(capsys):
    assert rules.main([]) == 2
