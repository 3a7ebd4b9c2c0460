# ==========================================================================
#  test_diff_bench_measures.py  Known answers of the differential benches
# ==========================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
import bench_harness as harness  # noqa: E402
import zapin_diff_fixture as zfix  # noqa: E402

DETECTOR = ("fundamental_diff.inc",)
# func_diff's fixture holds both followers' kit PCells
FUNC = dict(include=DETECTOR, kit=True)


def figures(tmp_path, bench, **kw):
    """Figures of a clean run (no error line in the log)."""
    figs, _ = harness.run(tmp_path, bench, **kw)
    return figs


def broken_run(tmp_path, bench, **kw):
    """Figures of a run meant to meet a missing or broken input."""
    figs, log = harness.run(tmp_path, bench, clean=False, **kw)
    return figs, log


def test_zapin_diff_fixture_is_its_script_output():
    text = (harness.CASES / "zapin_diff_fixture.sp").read_text()
    assert text == zfix.text()


# --------------------------------------------------------------------------
#  func_diff bench
# --------------------------------------------------------------------------

def test_func_diff_known_answers(tmp_path):
    f = figures(tmp_path, "func_diff", **FUNC)
    assert f["vdd_start_v"] == pytest.approx(0.05, abs=1e-6)
    # rls = 2*pi*2.45e9 * 1.5653 nH / 10 = 2.409592 ohm. P: 5.0 mA at the
    # operating point, 0.5 at t = 0, 5.0 -> 5.5 across the idle window
    # (5.25, +5 %); N: 4.0, 0.4, 4.0 -> 3.2 (3.6, -10 %).
    assert f["icore_start_p_ma"] == pytest.approx(0.5, rel=1e-3)
    assert f["icore_start_n_ma"] == pytest.approx(0.4, rel=1e-3)
    assert f["icore_op_p_ma"] == pytest.approx(5.0, rel=1e-3)
    assert f["icore_op_n_ma"] == pytest.approx(4.0, rel=1e-3)
    assert f["icore_p_ma"] == pytest.approx(5.25, rel=1e-3)
    assert f["icore_n_ma"] == pytest.approx(3.6, rel=1e-3)
    assert f["icore_vs_op_p_pct"] == pytest.approx(5.0, abs=0.05)
    assert f["icore_vs_op_n_pct"] == pytest.approx(-10.0, abs=0.05)
    # Against 4.0 mA: P +31.25 %, N -10 %; the worse is P's, with its sign.
    assert f["icore_p_error_pct"] == pytest.approx(31.25, abs=0.05)
    assert f["icore_n_error_pct"] == pytest.approx(-10.0, abs=0.05)
    assert f["icore_ma"] == pytest.approx(5.25, rel=1e-3)
    assert f["icore_error_pct"] == pytest.approx(31.25, abs=0.05)
    # Against the operating point the worse is N's -10 %.
    assert f["icore_vs_op_pct"] == pytest.approx(-10.0, abs=0.05)
    # Followers: P's sinks 1.2 + 0.8 = 2.0 mA (0 %), N's 1.0 + 0.7 = 1.7 mA
    # (-15 %), which a read of one unit alone misses; the worse is N's.
    assert f["ifol_p_ma"] == pytest.approx(2.0, rel=1e-3)
    assert f["ifol_n_ma"] == pytest.approx(1.7, rel=1e-3)
    assert f["ifol_p_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert f["ifol_n_error_pct"] == pytest.approx(-15.0, abs=0.1)
    assert f["ifol_ma"] == pytest.approx(1.7, rel=1e-3)
    assert f["ifol_error_pct"] == pytest.approx(-15.0, abs=0.1)
    # Supply: 12 mA into 100 ohm plus the ramp's 1 mA mean, 13 mA, 15.6 mW;
    # beside both cores and both followers, 13 - 5.25 - 3.6 - 2.0 - 1.7.
    assert f["power_mw"] == pytest.approx(15.6, rel=1e-3)
    assert f["isup_rest_ma"] == pytest.approx(0.45, abs=2e-3)
    assert f["iref_pin_v"] == pytest.approx(0.50, abs=1e-3)
    # G1 drift: P +1 mV, N -3 mV; the larger is N's, with its sign.
    assert f["g1p_drift_mv"] == pytest.approx(1.0, rel=1e-3)
    assert f["g1n_drift_mv"] == pytest.approx(-3.0, rel=1e-3)
    assert f["g1_drift_mv"] == pytest.approx(-3.0, rel=1e-3)
    # Idle ripple: P 0.8 mV, N 1.1 mV; the larger N's.
    assert f["idle_rfoutp_pp_mv"] == pytest.approx(0.8, rel=1e-3)
    assert f["idle_rfoutn_pp_mv"] == pytest.approx(1.1, rel=1e-3)
    assert f["idle_rfout_pp_mv"] == pytest.approx(1.1, rel=1e-3)
    # -40 dBm available from 100 ohm differential: EMF 8.94427 mV, half
    # 4.47214 mV. vP - vN = 16.76578 + 8.38289 = 25.14867 mV, 5.62341 times
    # that: 15.000 dB (P alone 11.48, the sum 5.46, a 50 ohm EMF 12.0 dB).
    # AC: differential EMF 1 V, vP - vN = 1.769615 + 0.884807 = 2.654422 V:
    # 14.500 dB.
    assert f["gain_db"] == pytest.approx(15.0, abs=0.02)
    assert f["gain_ac_db"] == pytest.approx(14.5, abs=1e-3)
    assert f["gain_vs_ac_db"] == pytest.approx(0.5, abs=0.02)


def test_func_diff_worse_half_the_other_way(tmp_path):
    # N's core 2.5 -> 2.0 mA (2.25, -43.75 % on 4.0; -10 % on its own point)
    # and P's ramp to 1.3 (5.75, +15 %): the core's worse is N's, the
    # operating point's P's. P's second sink 0.3 mA: 1.5 mA, -25 %, worse
    # than N's -15 %. P's G1 -4 mV, N's ripple halved (0.55 mV).
    f = figures(tmp_path, "func_diff", params={"icn": 2.5, "kp": 1.3, "isbp": "0.3m",
                                               "dgp": "-4m", "rn": 0.5}, **FUNC)
    assert f["icore_n_ma"] == pytest.approx(2.25, rel=1e-3)
    assert f["icore_ma"] == pytest.approx(2.25, rel=1e-3)
    assert f["icore_error_pct"] == pytest.approx(-43.75, abs=0.05)
    assert f["icore_vs_op_pct"] == pytest.approx(15.0, abs=0.05)
    assert f["ifol_p_ma"] == pytest.approx(1.5, rel=1e-3)
    assert f["ifol_ma"] == pytest.approx(1.5, rel=1e-3)
    assert f["ifol_error_pct"] == pytest.approx(-25.0, abs=0.1)
    assert f["g1_drift_mv"] == pytest.approx(-4.0, rel=1e-3)
    assert f["idle_rfoutn_pp_mv"] == pytest.approx(0.55, rel=1e-3)
    assert f["idle_rfout_pp_mv"] == pytest.approx(0.8, rel=1e-3)


def test_func_diff_dead_half_reads_6_db_less(tmp_path):
    # N's output silent: vP - vN is P's 16.76578 mV, 2/3 of the differential,
    # -3.522 dB: 11.478 dB; AC 1.769615 V, 10.978 dB.
    f = figures(tmp_path, "func_diff", params={"an": 0, "acn": 0}, **FUNC)
    assert f["gain_db"] == pytest.approx(11.478, abs=0.02)
    assert f["gain_ac_db"] == pytest.approx(10.978, abs=1e-3)


def test_func_diff_gain_does_not_depend_on_phase(tmp_path):
    f = figures(tmp_path, "func_diff", params={"ph": 1.0, "acph": 60}, **FUNC)
    assert f["gain_db"] == pytest.approx(15.0, abs=0.02)
    assert f["gain_ac_db"] == pytest.approx(14.5, abs=1e-3)


@pytest.mark.parametrize("drop, node, missing", [
    ("Vlsn", "xdut.xn.xls.n", ("icore_n_ma", "icore_op_n_ma", "icore_start_n_ma",
                               "icore_ma", "icore_error_pct", "icore_vs_op_pct",
                               "isup_rest_ma")),
    ("Vlsp", "xdut.xp.xls.n", ("icore_p_ma", "icore_op_p_ma", "icore_start_p_ma",
                               "icore_ma", "icore_error_pct", "icore_vs_op_pct",
                               "isup_rest_ma")),
    ("Vg1n", "rfinn", ("g1n_drift_mv", "g1_drift_mv")),
])
def test_func_diff_missing_node_leaves_its_figures_out(tmp_path, drop, node, missing):
    f, log = broken_run(tmp_path, "func_diff", drop=(drop,), **FUNC)
    assert node in log.lower()
    for name in missing:
        assert name not in f, name
    assert f["power_mw"] == pytest.approx(15.6, rel=1e-3)


def test_func_diff_missing_follower_leaves_currents_out(tmp_path):
    f, log = broken_run(tmp_path, "func_diff", drop=("XDUT",), **FUNC)
    assert "xm3a" in log.lower()
    for name in ("ifol_p_ma", "ifol_n_ma", "ifol_ma", "ifol_error_pct", "isup_rest_ma"):
        assert name not in f, name


@pytest.mark.parametrize("drop", ["Vacn", "Vacp"])
def test_func_diff_missing_output_leaves_gains_out(tmp_path, drop):
    f, _ = broken_run(tmp_path, "func_diff", drop=(drop,), **FUNC)
    for name in ("gain_db", "gain_ac_db", "gain_vs_ac_db"):
        assert name not in f, name


def test_func_diff_stopped_transient_leaves_figures_out(tmp_path):
    f, log = broken_run(tmp_path, "func_diff", params={"abort": 1}, **FUNC)
    assert "aborted" in log
    assert "func_diff: the transient stopped" in log
    assert f == {}


# --------------------------------------------------------------------------
#  p1db_diff bench
# --------------------------------------------------------------------------

STEP_GAIN = re.compile(r"^gain at (-?\d+) dBm = (\S+)$", re.M)


def step_gains(log):
    return {int(p): float(g) for p, g in STEP_GAIN.findall(log)}


def test_p1db_diff_known_answer(tmp_path):
    # Gain 15 dB to -21 dBm total, 14.7 at -19, 13.7 at -17: the 14 dB
    # crossing at -19 + 2*(14.7 - 14)/(14.7 - 13.7) = -17.6 dBm. The step
    # gains read 15.0 only with the 100 ohm EMF (18.0 with 50 ohm).
    f, log = harness.run(tmp_path, "p1db_diff", include=DETECTOR)
    gains = step_gains(log)
    assert sorted(gains) == [-40, -27, -23, -21, -19, -17]
    assert gains[-40] == pytest.approx(15.0, abs=0.01)
    assert gains[-19] == pytest.approx(14.7, abs=0.01)
    assert gains[-17] == pytest.approx(13.7, abs=0.01)
    assert f["ip1db_dbm"] == pytest.approx(-17.6, abs=0.01)


def test_p1db_diff_first_bracket(tmp_path):
    # 15 dB at -40 dBm, 13.5 at -27: -40 + 13*(15 - 14)/(15 - 13.5) = -31.333.
    f = figures(tmp_path, "p1db_diff", include=DETECTOR,
                params={"pa": -40, "pb": -27, "d1": 1.5})
    assert f["ip1db_dbm"] == pytest.approx(-31.333, abs=0.01)


def test_p1db_diff_no_compression_no_figure(tmp_path):
    f, log = harness.run(tmp_path, "p1db_diff", include=DETECTOR, params={"d1": 0, "d2": 0})
    assert len(step_gains(log)) == 13
    assert "ip1db_dbm" not in f


@pytest.mark.parametrize("drop", [("Boutn", "Routn"), ("Boutp", "Routp")])
def test_p1db_diff_missing_output_no_figure(tmp_path, drop):
    f, _ = broken_run(tmp_path, "p1db_diff", include=DETECTOR, drop=drop)
    assert "ip1db_dbm" not in f


def test_p1db_diff_stopped_step_no_figure(tmp_path):
    f, log = broken_run(tmp_path, "p1db_diff", include=DETECTOR, params={"abort": 1})
    assert "aborted" in log
    assert "ip1db_dbm" not in f


# --------------------------------------------------------------------------
#  zap_diff bench
# --------------------------------------------------------------------------

# cases/zap_diff_fixture.sp's values, (P, N); M4's gate is shared
ZAP_HALVES = {
    "m1_vgs": (3.10, 3.20), "m1_vds": (3.35, 3.25), "m1_vgd": (3.30, 3.40),
    "m2_vgd": (3.55, 3.45), "m2_vds": (3.50, 3.60), "m3_vgs": (3.75, 3.65),
    "m3_vds": (3.70, 3.80), "m4_vds": (3.95, 3.85),
}


def zap_params(swap):
    """Fixture overrides: the halves' values swapped when swap is set."""
    if not swap:
        return {}
    out = {}
    for name, (p, n) in ZAP_HALVES.items():
        out[f"{name}_p"], out[f"{name}_n"] = n, p
    return out


@pytest.mark.parametrize("swap", [False, True])
def test_zap_diff_known_peaks(tmp_path, swap):
    # Each half's stress at its value, and the worse half's under zap.sp's
    # name; swapped, every worst comes from the other half.
    f = figures(tmp_path, "zap_diff", params=zap_params(swap))
    for name, (p, n) in ZAP_HALVES.items():
        if swap:
            p, n = n, p
        device, stress = name.split("_")
        assert f[f"{device}p_{stress}_peak_v"] == pytest.approx(p, rel=1e-4), name
        assert f[f"{device}n_{stress}_peak_v"] == pytest.approx(n, rel=1e-4), name
        assert f[f"{name}_peak_v"] == pytest.approx(max(p, n), rel=1e-4), name
    assert f["m4_vgs_peak_v"] == pytest.approx(4.0, rel=1e-4)
    # The pin's 6.5 V at 12 ns; the bumps ride on every node, so no stress
    # sees them. The clamp's gate +3.2 V over VSS (its -4.5 V is no peak).
    assert f["vdd_peak_v"] == pytest.approx(6.5, rel=1e-4)
    assert f["vdd_peak_ns"] == pytest.approx(12.0, abs=0.05)
    assert f["clamp_gate_peak_v"] == pytest.approx(3.2, rel=1e-4)


def test_zap_diff_pin_peak_second(tmp_path):
    f = figures(tmp_path, "zap_diff", params={"a1": 4.0, "a2": 6.5})
    assert f["vdd_peak_v"] == pytest.approx(6.5, rel=1e-4)
    assert f["vdd_peak_ns"] == pytest.approx(380.0, abs=0.05)


@pytest.mark.parametrize("drop, node, missing", [
    ("Bxn", "xdut.xn.xcore.x", ("m1n_vds_peak_v", "m1n_vgd_peak_v", "m2n_vds_peak_v",
                                "m1_vds_peak_v", "m1_vgd_peak_v", "m2_vds_peak_v")),
    ("Bg3p", "xdut.xp.g3", ("m3p_vgs_peak_v", "m3_vgs_peak_v")),
    ("Bsnkn", "xdut.isnkn", ("m3n_vgs_peak_v", "m3n_vds_peak_v", "m4n_vds_peak_v",
                             "m3_vgs_peak_v", "m3_vds_peak_v", "m4_vds_peak_v")),
    ("Bclg", "xdut.xclamp.xunit.g", ("clamp_gate_peak_v",)),
])
def test_zap_diff_missing_node_no_figure(tmp_path, drop, node, missing):
    f, log = broken_run(tmp_path, "zap_diff", drop=(drop,))
    assert node in log.lower()
    for name in missing:
        assert name not in f, name


def test_zap_diff_stopped_transient_no_figures(tmp_path):
    f, log = broken_run(tmp_path, "zap_diff", params={"abort": 1})
    assert "aborted" in log
    names = ["vdd_peak_v", "clamp_gate_peak_v", "m4_vgs_peak_v"]
    for name in ZAP_HALVES:
        device, stress = name.split("_")
        names += [f"{name}_peak_v", f"{device}p_{stress}_peak_v", f"{device}n_{stress}_peak_v"]
    for name in names:
        assert name not in f, name


# --------------------------------------------------------------------------
#  zapin_diff bench
# --------------------------------------------------------------------------

MODES = zfix.MODES
HALF_STRESSES = tuple(zfix.STRESSES) + ("m4_vgs",)
# the figures that make m1_gate_pin_v in each mode: the driven side's gate
# to source and bulk, the returning side's gate to drain and bulk
PIN_GATE = {
    "pos": ("m1_vgs_p", "m1_vgb_p", "m1_vgd_n", "m1_vgb_n"),
    "neg": ("m1_vgs_n", "m1_vgb_n", "m1_vgd_p", "m1_vgb_p"),
}


def figure_name(stress_half, mode):
    """m1_vgs_p, pos -> m1p_vgs_pos_v"""
    device, stress, half = stress_half.split("_")
    return f"{device}{half}_{stress}_{mode}_v"


def zapin_values(over=None):
    """The value of each (stress_half, mode); the fixture's with 'over'."""
    over = over or {}
    out = {}
    for stress in HALF_STRESSES:
        for h in zfix.HALVES:
            for m in MODES:
                key = f"{stress}_{m}" if stress == "m4_vgs" else f"{stress}_{h}_{m}"
                out[(f"{stress}_{h}", m)] = over.get(key, zfix.VALUES[key])
    for m in MODES:
        out[("rail", m)] = over.get(f"rail_{m}", zfix.VALUES[f"rail_{m}"])
    return out


def assert_zapin_diff(f, values):
    for (sh, m), v in values.items():
        if sh == "rail":
            assert f[f"vdd_{m}_v"] == pytest.approx(v, rel=1e-4), m
            continue
        assert f[figure_name(sh, m)] == pytest.approx(v, rel=1e-4), (sh, m)
    peak = {sh: max(values[(sh, m)] for m in MODES) for sh, _ in values}
    for sh, v in peak.items():
        name = "vdd_peak_v" if sh == "rail" else figure_name(sh, "peak")
        assert f[name] == pytest.approx(v, rel=1e-4), sh
    for m in MODES:
        assert f[f"mb_vds_{m}_v"] == pytest.approx(values[("m4_vgs_p", m)], rel=1e-4)
        assert f[f"m1_gate_pin_{m}_v"] == pytest.approx(
            max(values[(s, m)] for s in PIN_GATE[m]), rel=1e-4), m
    assert f["m1_gate_pin_v"] == pytest.approx(
        max(values[(s, m)] for m in MODES for s in PIN_GATE[m]), rel=1e-4)
    gate = [f"m1_{s}_{h}" for s in ("vgs", "vgb", "vgd") for h in zfix.HALVES]
    assert f["m1_gate_peak_v"] == pytest.approx(max(peak[s] for s in gate), rel=1e-4)
    assert f["m1_vds_peak_v"] == pytest.approx(max(peak["m1_vds_p"], peak["m1_vds_n"]), rel=1e-4)
    for d in ("m2", "m3", "m4"):
        three = [f"{d}_{s}_{h}" for s in ("vds", "vgs", "vgd") for h in zfix.HALVES]
        assert f[f"{d}_peak_v"] == pytest.approx(max(peak[s] for s in three), rel=1e-4), d
    assert f["mb_peak_v"] == pytest.approx(peak["m4_vgs_p"], rel=1e-4)


def test_zapin_diff_known_answers(tmp_path):
    # Each stress of each half in each polarity at its own value
    # (cases/zapin_diff_fixture.py); pos: 3.26 V from M1N's gate to drain,
    # neg: 3.29 V from M1P's gate to drain.
    f = figures(tmp_path, "zapin_diff")
    assert_zapin_diff(f, zapin_values())
    assert f["m1_gate_pin_pos_v"] == pytest.approx(3.26, rel=1e-4)
    assert f["m1_gate_pin_neg_v"] == pytest.approx(3.29, rel=1e-4)
    assert f["m1_gate_pin_v"] == pytest.approx(3.29, rel=1e-4)
    assert f["hbm_pos_a"] == pytest.approx(1.3, rel=1e-4)
    assert f["hbm_neg_a"] == pytest.approx(1.2, rel=1e-4)


PIN_CASES = [(m, s) for m in MODES for s in PIN_GATE[m]]


@pytest.mark.parametrize("k", range(len(PIN_CASES)))
def test_zapin_diff_pin_gate_worst(tmp_path, k):
    # Each figure of m1_gate_pin_v the largest in turn, at 5.0 V.
    mode, stress_half = PIN_CASES[k]
    over = {f"{stress_half}_{mode}": 5.0}
    f = figures(tmp_path, "zapin_diff", params=over)
    assert_zapin_diff(f, zapin_values(over))
    assert f[f"m1_gate_pin_{mode}_v"] == pytest.approx(5.0, rel=1e-4)
    assert f["m1_gate_pin_v"] == pytest.approx(5.0, rel=1e-4)


# the gate stresses that m1_gate_pin_v leaves to m1_gate_peak_v: the driven
# side's gate to drain, the returning side's gate to source
OFF_PIN = [("pos", "m1_vgd_p"), ("pos", "m1_vgs_n"), ("neg", "m1_vgd_n"), ("neg", "m1_vgs_p")]


@pytest.mark.parametrize("mode, stress_half", OFF_PIN)
def test_zapin_diff_off_pin_gate_stress(tmp_path, mode, stress_half):
    over = {f"{stress_half}_{mode}": 5.0}
    f = figures(tmp_path, "zapin_diff", params=over)
    assert_zapin_diff(f, zapin_values(over))
    assert f["m1_gate_pin_v"] == pytest.approx(3.29, rel=1e-4)
    assert f["m1_gate_peak_v"] == pytest.approx(5.0, rel=1e-4)


@pytest.mark.parametrize("mode", MODES)
def test_zapin_diff_worst_in_either_mode(tmp_path, mode):
    # Every stress of both halves 4.2 to 6.1 V in one mode: every worst is
    # that mode's.
    keys = [k for k in zfix.VALUES if k.endswith("_" + mode)]
    over = {k: round(4.2 + 0.07 * i, 2) for i, k in enumerate(keys)}
    f = figures(tmp_path, "zapin_diff", params=over)
    assert_zapin_diff(f, zapin_values(over))


WORSTS = ("m1_gate_pin_v", "m1_gate_peak_v", "m1_vds_peak_v", "m2_peak_v", "m3_peak_v",
          "m4_peak_v", "mb_peak_v", "vdd_peak_v", "m1p_vgs_peak_v", "m1n_vgd_peak_v")


@pytest.mark.parametrize("drop, node", [
    ("Bg1p", "xdut.g1p"), ("Bs1n", "xdut.xn.s1"), ("Bxn", "xdut.xn.xcore.x"),
    ("Bd2p", "xdut.xp.d2"), ("Bg2n", "xdut.xn.g2"), ("Bg3p", "xdut.xp.g3"),
    ("Bsnkn", "xdut.isnkn"), ("Bir", "iref"), ("Bvdd", "vdd"), ("Bvss", "vss"),
])
def test_zapin_diff_missing_node_no_worst(tmp_path, drop, node):
    f, log = broken_run(tmp_path, "zapin_diff", drop=(drop,))
    assert f"v({node})" in log.lower()
    assert "no worst" in log
    for name in WORSTS:
        assert name not in f, name
    for m in MODES:
        assert f"m1p_vgs_{m}_v" not in f and f"vdd_{m}_v" not in f


@pytest.mark.parametrize("mode", MODES)
def test_zapin_diff_stopped_polarity_no_worst(tmp_path, mode):
    f, log = broken_run(tmp_path, "zapin_diff", params={f"abort_{mode}": 1})
    assert "aborted" in log
    assert f"the {mode} zap gave no figures" in log
    for name in WORSTS:
        assert name not in f, name
    other = [m for m in MODES if m != mode][0]
    assert f[f"m1p_vgs_{other}_v"] == pytest.approx(zfix.VALUES[f"m1_vgs_p_{other}"], rel=1e-4)
