# ==========================================================================
#  test_bias2_block.py  Known answers of the bias2 block bench
# ==========================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_harness as harness  # noqa: E402

BENCH = "sagrin_bias2_block"
FIGURES = ("m4p_ratio", "m4n_ratio", "sink_imbalance_pct", "isnkp_ma", "isnkn_ma",
           "iref_ua", "g1p_v", "g1n_v", "g2_v")


@pytest.mark.parametrize("ip, i_n, ratio_p, ratio_n", [
    # 2.1 and 1.9 mA over 200 uA: 10.5 and 9.5; 0.2 mA over the 2.0 mA mean
    ("2.1m", "1.9m", 10.5, 9.5),
    # swapped: the same 10% with the sign dropped
    ("1.9m", "2.1m", 9.5, 10.5),
])
def test_ratios_and_imbalance_either_order(tmp_path, ip, i_n, ratio_p, ratio_n):
    f, _ = harness.run(tmp_path, BENCH, params={"ip": ip, "in": i_n})
    assert f["iref_ua"] == pytest.approx(200.0, rel=1e-6)
    assert f["m4p_ratio"] == pytest.approx(ratio_p, rel=1e-6)
    assert f["m4n_ratio"] == pytest.approx(ratio_n, rel=1e-6)
    assert f["sink_imbalance_pct"] == pytest.approx(10.0, rel=1e-6)
    assert f["isnkp_ma"] == pytest.approx(float(ip[:-1]), rel=1e-6)
    assert f["isnkn_ma"] == pytest.approx(float(i_n[:-1]), rel=1e-6)


def test_levels(tmp_path):
    f, _ = harness.run(tmp_path, BENCH)
    assert (f["g1p_v"], f["g1n_v"], f["g2_v"]) == pytest.approx((0.61, 0.59, 1.2), rel=1e-9)


def test_reference_scales_both_ratios(tmp_path):
    # 400 uA halves both ratios; the imbalance is a ratio of sinks alone
    f, _ = harness.run(tmp_path, BENCH, params={"ir": "400u"})
    assert f["m4p_ratio"] == pytest.approx(5.25, rel=1e-6)
    assert f["m4n_ratio"] == pytest.approx(4.75, rel=1e-6)
    assert f["sink_imbalance_pct"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("drop", [("RfN", "IN"), ("Rr", "Ii"), ("Vg2",)])
def test_missing_node_no_figure(tmp_path, drop):
    # One absent node voids the print line: no figure at all
    f, log = harness.run(tmp_path, BENCH, drop=drop, clean=False)
    assert "rror" in log
    for name in FIGURES:
        assert name not in f


def test_failed_operating_point_no_figure(tmp_path):
    f, log = harness.run(tmp_path, BENCH, params={"abort": 1}, clean=False)
    assert "aborted" in log
    for name in FIGURES:
        assert name not in f


# Listed miss: without the follower's series resistor, ngspice still finds
# an operating point and the deck reads ISNKP's level as a 17 mA current.
# The deck carries its own RfolP and RfolN, so only a fixture can lose them.
@pytest.mark.xfail(strict=True, reason="a missing series resistor is read as a current")
def test_missing_follower_resistor_no_figure(tmp_path):
    f, log = harness.run(tmp_path, BENCH, drop=("RfP",), clean=False)
    for name in FIGURES:
        assert name not in f
