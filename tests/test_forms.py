# ==========================================================================
#  test_forms.py  Known answers of benches/forms.sp over a fixture
# ==========================================================================

import math

import pytest

import bench_harness as harness

W = 2 * math.pi * 2.45e9

# Fixture's capacitance (fF) and series resistance (ohm) behind each drive
GATES = {
    "vg1": (240, 0.5), "vg2": (300, 0.4), "vg3": (260, 22), "vg4": (245, 1.9),
    "vg5": (250, 0.6), "vg6": (243, 2.7), "vg7": (327, 2.4), "vg8": (265, 5.5),
}
ESD = {"ve1": 57, "ve2": 85, "ve3": 73}

# The deck's row of each drive
ROWS = {
    "vg1": "signoff's netlist, 50 x ng=1, rfmode=0, pre_layout=0",
    "vg2": "per-finger bound, 50 x ng=1, rfmode=0, pre_layout=1",
    "vg3": "drawn PCells, 2 x ng=25, rfmode=1",
    "vg4": "drawn PCells, 2 x ng=25, rfmode=0, r_gate_m1 before them (the chosen form)",
    "vg8": "drawn PCells, 2 x ng=25, rfmode=0, alone",
    "vg5": "earlier per finger, 50 x ng=1, rfmode=1, pre_layout=0",
    "vg6": "earlier per finger, 50 x ng=1, rfmode=1, pre_layout=1",
    "vg7": "units, 10 x ng=5, rfmode=1",
    "ve1": "per finger, pre_layout=0 (signoff's netlist)",
    "ve2": "per finger, pre_layout=1",
    "ve3": "the schematic's PCells, ng=20",
}


def table(path):
    """Row text to its numbers, and the first line"""
    lines = path.read_text().splitlines()
    rows = {}
    for line in lines[2:]:
        words = line.split()
        numbers = []
        while words and words[0][0] in "-0123456789":
            numbers.append(float(words.pop(0)))
        if numbers:
            rows[" ".join(words)] = numbers
    return lines[0], rows


def expected_c(c_ff, r):
    """Im(Y)/w of C behind R"""
    return c_ff / (1 + (W * r * c_ff * 1e-15) ** 2)


def test_forms_known_answers(tmp_path):
    harness.run(tmp_path, "forms")
    first, rows = table(tmp_path / "forms.txt")
    assert "G1 0.6 V, S1 0.02 V, X 0.52 V" in first
    for src, (c, r) in GATES.items():
        got = rows[ROWS[src]]
        assert got[0] == pytest.approx(expected_c(c, r), rel=1e-4), src
        assert got[1] == pytest.approx(r, rel=1e-4), src
    for src, c in ESD.items():
        assert rows[ROWS[src]] == [pytest.approx(c, rel=1e-4)], src


def test_forms_rows_follow_their_drive(tmp_path):
    """Two rows' values swapped in the fixture swap in the table"""
    harness.run(tmp_path, "forms", params={"c3": "300f", "c2": "260f", "ce1": "85f", "ce2": "57f"})
    _, rows = table(tmp_path / "forms.txt")
    assert rows[ROWS["vg2"]][0] == pytest.approx(expected_c(260, 0.4), rel=1e-4)
    assert rows[ROWS["vg3"]][0] == pytest.approx(expected_c(300, 22), rel=1e-4)
    assert rows[ROWS["ve1"]] == [pytest.approx(85, rel=1e-4)]
    assert rows[ROWS["ve2"]] == [pytest.approx(57, rel=1e-4)]


def test_forms_missing_drive_leaves_its_row_empty(tmp_path):
    _, log = harness.run(tmp_path, "forms", drop=("Vg3",), clean=False)
    assert harness.TROUBLE.search(log)
    _, rows = table(tmp_path / "forms.txt")
    assert ROWS["vg3"] not in rows


def test_forms_missing_operating_point_is_an_error(tmp_path):
    _, log = harness.run(tmp_path, "forms", drop=("Xchip",), clean=False)
    assert harness.TROUBLE.search(log)
