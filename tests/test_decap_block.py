# ==========================================================================
#  test_decap_block.py  Known answers of the decap block bench
# ==========================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_harness as harness  # noqa: E402

BENCH = "sagrin_decap_block"
FIGURES = ("decap_c_pf", "decap_r_ohm", "decap_f_mhz")
W = 2 * math.pi * 100e6


def series_of(rs, cs, cp):
    """Series R and C of Rs + Cs shunted by Cp, at 100 MHz"""
    z = rs + 1 / (1j * W * cs)
    if cp:
        z = z / (1 + 1j * W * cp * z)
    return -1 / (W * z.imag) * 1e12, z.real


@pytest.mark.parametrize("rs, cs, c_pf, r_ohm", [
    ("1.5", "177.5p", 177.5, 1.5),
    # one branch of the design, eight times the R and an eighth of the C
    ("13.3", "22.2p", 22.2, 13.3),
])
def test_series_c_and_r(tmp_path, rs, cs, c_pf, r_ohm):
    f, _ = harness.run(tmp_path, BENCH, params={"rs": rs, "cs": cs})
    assert f["decap_c_pf"] == pytest.approx(c_pf, rel=1e-6)
    assert f["decap_r_ohm"] == pytest.approx(r_ohm, rel=1e-6)
    assert f["decap_f_mhz"] == pytest.approx(100.0, rel=1e-9)


def test_shunt_lowers_r(tmp_path):
    # 5 pF across 1.5 ohm and 177.5 pF: R reads about 5% low, C 3% high
    f, _ = harness.run(tmp_path, BENCH, params={"cp": "5p"})
    c_pf, r_ohm = series_of(1.5, 177.5e-12, 5e-12)
    assert f["decap_c_pf"] == pytest.approx(c_pf, rel=1e-6)
    assert f["decap_r_ohm"] == pytest.approx(r_ohm, rel=1e-6)
    assert 1.40 < f["decap_r_ohm"] < 1.44
    assert 181.0 < f["decap_c_pf"] < 184.0


def test_missing_probe_no_figure(tmp_path):
    f, log = harness.run(tmp_path, BENCH, drop=("Vdd",), clean=False)
    assert "rror" in log
    for name in FIGURES:
        assert name not in f


def test_garbled_value_no_figure(tmp_path):
    f, log = harness.run(tmp_path, BENCH, params={"cs": "x177p"}, clean=False)
    assert "rror" in log
    for name in FIGURES:
        assert name not in f


def test_failed_operating_point_no_figure(tmp_path):
    f, log = harness.run(tmp_path, BENCH, params={"abort": 1}, clean=False)
    assert "aborted" in log
    for name in FIGURES:
        assert name not in f


def test_branch_lines_are_the_generators():
    import subprocess
    import sys
    root = Path(__file__).resolve().parents[1]
    out = subprocess.run([sys.executable, str(root / "cells" / "sagrin_decap_branches.py")],
                         capture_output=True, text=True, check=True).stdout
    cell = (root / "cells" / "sagrin_decap.sp").read_text()
    body = cell[cell.index("* Branch 1\n"):cell.index(".ends sagrin_decap")]
    assert body == out
