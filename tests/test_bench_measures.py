# ==========================================================================
#  test_bench_measures.py  Known answers of the benches' measures
# ==========================================================================

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_harness as harness  # noqa: E402

DETECTOR = ("fundamental.inc",)
# func's fixture holds the follower's two kit PCells
FUNC = dict(include=DETECTOR, kit=True)


def figures(tmp_path, bench, **kw):
    """Figures of a clean run (no error line in the log)."""
    figs, _ = harness.run(tmp_path, bench, **kw)
    return figs


def broken_run(tmp_path, bench, **kw):
    """Figures of a run meant to meet a missing or broken input."""
    figs, log = harness.run(tmp_path, bench, clean=False, **kw)
    return figs, log


# --------------------------------------------------------------------------
#  Harness
# --------------------------------------------------------------------------

def test_harness_takes_the_decks_own_block():
    text = harness.build("func", include=DETECTOR)
    deck = harness.deck_text("func")
    assert harness.control_block(deck) in text
    assert ".csparam rls={2*3.141592653589793*2.45e9*ls_esd/qls}" in text
    assert str(harness.BENCHES / "fundamental.inc") in text
    assert "sagrin.sp" not in text and "tone.inc" not in text


@pytest.mark.parametrize("call, message", [
    (lambda: harness.build("nobench"), "no deck"),
    (lambda: harness.build("func", fixture="absent"), "no fixture"),
    (lambda: harness.build("func", drop=("Vnone",)), "lacks"),
    (lambda: harness.build("sp", include=DETECTOR), "does not include"),
    (lambda: harness.read_figures("gain_db = abc\n"), "not a number"),
    (lambda: harness.read_figures("gain_db = nan\n"), "not finite"),
    (lambda: harness.read_figures("a = 1\na = 2\n"), "twice"),
    (lambda: harness.control_block("t\n.control\nop\n"), "control"),
])
def test_harness_fails_loudly(call, message):
    with pytest.raises(harness.BenchRunError, match=message):
        call()


# --------------------------------------------------------------------------
#  func bench
# --------------------------------------------------------------------------

def test_func_known_answers(tmp_path):
    f = figures(tmp_path, "func", **FUNC)
    # VDD starts at 50 mV in the fixture.
    assert f["vdd_start_v"] == pytest.approx(0.05, abs=1e-6)
    # rls = 2*pi*2.45e9 * 1.5653 nH / 10 = 2.409592 ohm, so the coil node's
    # 1.204796 mV at t = 0 is 0.5 mA, its dc 12.04796 mV (the operating
    # point) 5.0 mA, and its 12.04796 -> 13.25276 mV ramp over the idle
    # window averages 12.65036 mV = 5.25 mA: +5.0 % on the operating point.
    assert f["icore_start_ma"] == pytest.approx(0.5, rel=1e-3)
    assert f["icore_op_ma"] == pytest.approx(5.0, rel=1e-3)
    assert f["icore_ma"] == pytest.approx(5.25, rel=1e-3)
    assert f["icore_vs_op_pct"] == pytest.approx(5.0, abs=0.05)
    # The follower's drain currents are the sinks' 1.2 and 0.8 mA: 2.0 mA.
    assert f["ifol_ma"] == pytest.approx(2.0, rel=1e-3)
    # Supply: 1.2 V / 100 ohm = 12 mA plus the 0 -> 2 mA ramp's 1 mA mean:
    # 13 mA, 15.6 mW; beside the core and the follower, 13 - 5.25 - 2.0.
    assert f["power_mw"] == pytest.approx(15.6, rel=1e-3)
    assert f["isup_rest_ma"] == pytest.approx(5.75, rel=1e-3)
    # IREF ramps 0.45 -> 0.55 V across the idle window: 0.50 V.
    assert f["iref_pin_v"] == pytest.approx(0.50, abs=1e-3)
    # Against 4.0 and 2.0 mA: +31.25 % and 0 %.
    assert f["icore_error_pct"] == pytest.approx(31.25, abs=0.05)
    assert f["ifol_error_pct"] == pytest.approx(0.0, abs=0.1)
    assert "iref_error_pct" not in f and "iref_ma" not in f
    # G1 rises from 0.600 to 0.601 V over the idle window: +1 mV.
    assert f["g1_drift_mv"] == pytest.approx(1.0, rel=1e-3)
    # RFOUT's idle window holds +0.5 mV and -0.3 mV: 0.8 mV peak to peak.
    assert f["idle_rfout_pp_mv"] == pytest.approx(0.8, rel=1e-3)
    # -40 dBm available from 50 ohm: EMF/2 = sqrt(2*50*1e-7) = 3.16228 mV;
    # the 17.7828 mV tone is 5.62341 times that, 15.000 dB. AC: EMF 1 V,
    # RFOUT 2.654422 V: 20*log10(2.654422/0.5) = 14.500 dB; 0.5 dB apart.
    assert f["gain_db"] == pytest.approx(15.0, abs=0.02)
    assert f["gain_ac_db"] == pytest.approx(14.5, abs=1e-3)
    assert f["gain_vs_ac_db"] == pytest.approx(0.5, abs=0.02)


def test_func_current_errors_below_the_specification(tmp_path):
    # Ls doubled halves the core's current read from the same drop: 2.625 mA,
    # -34.375 %; the second unit's sink at 0.3 mA leaves the follower at
    # 1.5 mA, -25 %, which a read of one unit alone (1.2 or 0.3 mA) misses.
    f = figures(tmp_path, "func", params={"ls_esd": "3.1306n", "isb": "0.3m"}, **FUNC)
    assert f["icore_ma"] == pytest.approx(2.625, rel=1e-3)
    assert f["icore_error_pct"] == pytest.approx(-34.375, abs=0.05)
    assert f["ifol_ma"] == pytest.approx(1.5, rel=1e-3)
    assert f["ifol_error_pct"] == pytest.approx(-25.0, abs=0.1)


def test_func_gain_does_not_depend_on_phase(tmp_path):
    # The same tone 1 rad later and the AC value at 60 degrees: same gains.
    f = figures(tmp_path, "func", params={"ph": 1.0, "acph": 60}, **FUNC)
    assert f["gain_db"] == pytest.approx(15.0, abs=0.02)
    assert f["gain_ac_db"] == pytest.approx(14.5, abs=1e-3)
    assert f["gain_vs_ac_db"] == pytest.approx(0.5, abs=0.02)


def test_func_missing_coil_node_leaves_currents_out(tmp_path):
    f, log = broken_run(tmp_path, "func", drop=("Vls",), **FUNC)
    assert "xdut.xls.n" in log
    for name in ("icore_op_ma", "icore_start_ma", "icore_ma", "ifol_ma", "icore_vs_op_pct",
                 "icore_error_pct", "ifol_error_pct"):
        assert name not in f


def test_func_missing_follower_leaves_its_current_out(tmp_path):
    f, log = broken_run(tmp_path, "func", drop=("XDUT",), **FUNC)
    assert "xm3a" in log.lower()
    for name in ("ifol_ma", "ifol_error_pct", "isup_rest_ma"):
        assert name not in f


def test_func_missing_output_leaves_gains_out(tmp_path):
    f, _ = broken_run(tmp_path, "func", drop=("Vac",), **FUNC)
    for name in ("gain_db", "gain_ac_db", "gain_vs_ac_db"):
        assert name not in f


def test_func_stopped_transient_leaves_figures_out(tmp_path):
    # The transient stops at about 12 us, before the idle window and tone.
    f, log = broken_run(tmp_path, "func", params={"abort": 1}, **FUNC)
    assert "aborted" in log
    for name in ("power_mw", "icore_ma", "ifol_ma", "g1_drift_mv", "gain_db", "gain_vs_ac_db",
                 "icore_error_pct", "ifol_error_pct"):
        assert name not in f


# --------------------------------------------------------------------------
#  p1db bench
# --------------------------------------------------------------------------

STEP_GAIN = re.compile(r"^gain at (-?\d+) dBm = (\S+)$", re.M)


def step_gains(log):
    return {int(p): float(g) for p, g in STEP_GAIN.findall(log)}


def test_p1db_known_answer(tmp_path):
    # Gain 15 dB to -24 dBm, 14.7 at -22, 13.7 at -20: the 14 dB crossing is
    # at -22 + 2*(14.7 - 14)/(14.7 - 13.7) = -20.6 dBm.
    f, log = harness.run(tmp_path, "p1db", include=DETECTOR)
    gains = step_gains(log)
    assert gains[-40] == pytest.approx(15.0, abs=0.01)
    assert gains[-22] == pytest.approx(14.7, abs=0.01)
    assert gains[-20] == pytest.approx(13.7, abs=0.01)
    assert max(gains) == -20  # the sweep stops at the bracket
    assert f["ip1db_dbm"] == pytest.approx(-20.6, abs=0.01)


def test_p1db_first_bracket(tmp_path):
    # 15 dB at -40 dBm, 13.5 at -30: -40 + 10*(15 - 14)/(15 - 13.5) = -33.333.
    f = figures(tmp_path, "p1db", include=DETECTOR, params={"pa": -40, "pb": -30, "d1": 1.5})
    assert f["ip1db_dbm"] == pytest.approx(-33.333, abs=0.01)


def test_p1db_negative_gain(tmp_path):
    # An attenuating output (-3 dB, -3.3 at -22, -4.3 at -20): the same
    # crossing, -22 + 2*(-3.3 + 4)/(-3.3 + 4.3) = -20.6 dBm.
    f = figures(tmp_path, "p1db", include=DETECTOR, params={"g0": -3})
    assert f["ip1db_dbm"] == pytest.approx(-20.6, abs=0.01)


def test_p1db_no_compression_no_figure(tmp_path):
    f, log = harness.run(tmp_path, "p1db", include=DETECTOR, params={"d1": 0, "d2": 0})
    assert len(step_gains(log)) == 13
    assert "ip1db_dbm" not in f


def test_p1db_missing_output_no_figure(tmp_path):
    f, _ = broken_run(tmp_path, "p1db", include=DETECTOR, drop=("Bout", "Rout"))
    assert "ip1db_dbm" not in f


def test_p1db_stopped_step_no_figure(tmp_path):
    f, log = broken_run(tmp_path, "p1db", include=DETECTOR, params={"abort": 1})
    assert "aborted" in log
    assert "ip1db_dbm" not in f


# --------------------------------------------------------------------------
#  sp bench
# --------------------------------------------------------------------------

def test_sp_matched_pad(tmp_path):
    # Matched 6 dB T pad: S11 = S22 = 0, S21 = S12 = 0.5, delta = -0.25.
    #   K  = (1 + 0.0625)/(2*0.25) = 2.125; mu = 1/(0 + 0.25) = 4
    #   S21 = 20*log10(0.5) = -6.0206 dB, with the bond shorted too.
    # VDD: (10 + jw*1n) || 40 ohm rises with f to 10 GHz:
    #   40*|10 + j62.832|/|50 + j62.832| = 40*63.623/80.298 = 31.693 ohm
    # (8.0 ohm if the bond were left shorted).
    f = figures(tmp_path, "sp")
    assert f["kmin"] == pytest.approx(2.125, rel=1e-4)
    assert f["mu_min"] == pytest.approx(4.0, rel=1e-4)
    assert f["s21_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert f["s21_nobond_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert f["s11_db"] < -60 and f["s11_max_db"] < -60
    assert f["zvdd_max_ohm"] == pytest.approx(31.693, rel=1e-3)


@pytest.mark.parametrize("params, s11_max, s11_mid, s21", [
    # Series Z at port 1 before the matched pad: S11 = Z/(100 + Z),
    # S21 = 50/(100 + Z). 3 nH: |S11| rises with f; at 2.50 GHz X = 47.124,
    # |S11| = 47.124/110.55 = 0.42627, -7.406 dB; at 2.45 GHz X = 46.181,
    # -7.550 dB; S21 = 50/110.15, -6.860 dB.
    ({"lser": "3n"}, -7.4061, -7.5502, -6.8602),
    # 1 pF: |S11| falls with f; at 2.40 GHz X = -66.315, |S11| = 0.55267,
    # -5.151 dB; at 2.45 GHz X = -64.961, -5.276 dB; S21 -7.550 dB.
    ({"cser": "1p"}, -5.1507, -5.2759, -7.5496),
])
def test_sp_s11_worst_either_end(tmp_path, params, s11_max, s11_mid, s21):
    f = figures(tmp_path, "sp", params=params)
    assert f["s11_max_db"] == pytest.approx(s11_max, abs=2e-3)
    assert f["s11_db"] == pytest.approx(s11_mid, abs=2e-3)
    assert f["s21_db"] == pytest.approx(s21, abs=2e-3)
    # a lossless series element leaves K and mu as the pad's
    assert f["kmin"] == pytest.approx(2.125, rel=1e-4)
    assert f["mu_min"] == pytest.approx(4.0, rel=1e-4)


@pytest.mark.parametrize("params, kmin, mu_min", [
    # A shunt C or L across the pad's shunt arm: Y = 3/200 + jwC (or
    # 1/(jwL)); ABCD A = D = 1 + (50/3)Y, B = (50/3)(2 + (50/3)Y), C = Y.
    # 0.5 pF: loss rises with f, K is least at 0.1 GHz (2.12505; 2.673 at
    # 10 GHz) and mu at 10 GHz (2.39869; 3.959 at 0.1 GHz).
    ({"cmid": "0.5p"}, 2.12505, 2.39869),
    # 50 nH: the other way round, K least at 10 GHz (2.12506; 2.688 at
    # 0.1 GHz), mu at 0.1 GHz (2.39213; 3.958 at 10 GHz).
    ({"lmid": "50n"}, 2.12506, 2.39213),
])
def test_sp_stability_worst_either_end(tmp_path, params, kmin, mu_min):
    f = figures(tmp_path, "sp", params=params)
    assert f["kmin"] == pytest.approx(kmin, rel=1e-5)
    assert f["mu_min"] == pytest.approx(mu_min, rel=1e-4)


def test_sp_supply_impedance_worst_at_low_end(tmp_path):
    # VDD: (40 + jw*1n) || 40 ohm || 20 pF falls with f; at 0.1 GHz
    # Y = 1/(40 + j0.628) + 1/40 + j/79.577 = 0.049994 + j0.012174 S,
    # |Z| = 1/0.051455 = 19.435 ohm (0.80 ohm at 10 GHz).
    f = figures(tmp_path, "sp", params={"cvdd": "20p", "rb": 40})
    assert f["zvdd_max_ohm"] == pytest.approx(19.435, rel=1e-3)


def test_sp_bond_shorted_and_restored(tmp_path):
    # The pad's shunt arm returns through Lbond: with the bond shorted the
    # pad is exact, -6.0206 dB; at 1 nH the arm is 66.667 + j15.394 ohm at
    # 2.45 GHz and S21 is -5.897 dB. |Z(VDD)|: 1 nH || (200/3 + (50/3 +
    # 50)/2 = 100 ohm), at 10 GHz 100*62.832/118.10 = 53.20 ohm (the bond
    # back at 1 nH; shorted it would read 0).
    f = figures(tmp_path, "sp", fixture="sp_bond")
    assert f["s21_nobond_db"] == pytest.approx(-6.0206, abs=1e-3)
    assert f["s21_db"] == pytest.approx(-5.8967, abs=1e-3)
    assert f["zvdd_max_ohm"] == pytest.approx(53.20, rel=1e-3)


def test_sp_missing_supply_probe_no_figure(tmp_path):
    f, log = broken_run(tmp_path, "sp", drop=("Izv",))
    assert "izv" in log
    assert "zvdd_max_ohm" not in f


def test_sp_missing_bond_no_figure(tmp_path):
    f, log = broken_run(tmp_path, "sp", drop=("Lbond",))
    assert "lbond" in log
    assert "s21_nobond_db" not in f


# --------------------------------------------------------------------------
#  zap bench
# --------------------------------------------------------------------------

# Slot values of cases/zap_fixture.sp. Each stress figure |a - b| peaks in
# a slot where a and b are of opposite sign with a - b negative, and has a
# smaller rival elsewhere: without abs(), or with either node left out, the
# figure reads the rival or less; a node read in place of another (RFIN for
# G1, D2 for G3, S1 for X) reads another value.
ZAP_STRESS = {
    "m1_vgs_peak_v": 1.7,   # |G1 - S1|: -1.1 - 0.6 at G (0.5 at H, 0.7 at L, 0.9 at M)
    "m1_vds_peak_v": 1.9,   # |X - S1|: -1.0 - 0.9 at M (1.5 at C, 1.1 at L)
    "m1_vgd_peak_v": 1.8,   # |G1 - X|: -0.7 - 1.1 at L (1.5 at C, 1.1 at G, 1.0 at M)
    "m2_vgd_peak_v": 2.9,   # |G2 - D2|: -2.0 - 0.9 at A (rivals 1.2 at B, 0.8 at C)
    "m2_vds_peak_v": 2.3,   # |D2 - X|: -0.8 - 1.5 at C (0.9 at A, 1.1 at L, 1.0 at M)
    "m3_vgs_peak_v": 2.1,   # |G3 - ISNK|: -1.2 - 0.9 at D (0.7 at E, 0.6 at F)
    "m3_vds_peak_v": 7.7,   # |VDD - ISNK|: -7.0 - 0.7 at E (the pin's 6.5 V bump)
    "m4_vgs_peak_v": 3.4,   # |IREF - VSS|: -2.4 - 1.0 at F (2.5 at J)
    "m4_vds_peak_v": 1.6,   # |ISNK - VSS|: -0.6 - 1.0 at F (0.9 at D)
}


@pytest.mark.parametrize("flip, peak_ns", [(0, 12.0), (1, 388.0)])
def test_zap_known_peaks(tmp_path, flip, peak_ns):
    # The pin: 6.5 V at 12 ns and 4.0 V at 150 ns; its -7.0 V dip at E is no
    # peak. Mirrored (flip=1) the 6.5 V bump is the later one, at 400 - 12 =
    # 388 ns, and every stress figure's worst moves to the other side of
    # its rival.
    f = figures(tmp_path, "zap", params={"flip": flip})
    assert f["vdd_peak_v"] == pytest.approx(6.5, rel=1e-4)
    assert f["vdd_peak_ns"] == pytest.approx(peak_ns, abs=0.05)
    for name, value in ZAP_STRESS.items():
        assert f[name] == pytest.approx(value, rel=1e-4), name
    # clamp gate +3.2 V over VSS's +1.0 V at F: 2.2 V (its -4.5 V dip at K
    # is no peak)
    assert f["clamp_gate_peak_v"] == pytest.approx(2.2, rel=1e-4)


def test_zap_pin_peak_second(tmp_path):
    # 4.0 V at 12 ns, 6.5 V at 150 ns: the peak is the later bump.
    f = figures(tmp_path, "zap", params={"a1": 4.0, "a2": 6.5})
    assert f["vdd_peak_v"] == pytest.approx(6.5, rel=1e-4)
    assert f["vdd_peak_ns"] == pytest.approx(150.0, abs=0.05)


@pytest.mark.parametrize("drop, node, missing", [
    (("Vcgf", "Vcgk"), "xdut.xclamp.xunit.g", ("clamp_gate_peak_v",)),
    (("Vxc", "Vxl", "Vxm"), "xdut.xcore.x", ("m1_vds_peak_v", "m1_vgd_peak_v", "m2_vds_peak_v")),
    (("Vs1g", "Vs1m"), "xdut.s1", ("m1_vgs_peak_v", "m1_vds_peak_v")),
    (("Vg1g", "Vg1h", "Vg1l"), "xdut.g1", ("m1_vgs_peak_v", "m1_vgd_peak_v")),
    (("Vg3",), "xdut.g3", ("m3_vgs_peak_v",)),
    (("Vvsc",), "xdut.xclamp.vsc", ("clamp_gate_peak_v",)),
])
def test_zap_missing_node_no_figure(tmp_path, drop, node, missing):
    f, log = broken_run(tmp_path, "zap", drop=drop)
    assert node in log.lower()
    for name in missing:
        assert name not in f


def test_zap_stopped_transient_no_figures(tmp_path):
    f, log = broken_run(tmp_path, "zap", params={"abort": 1})
    assert "aborted" in log
    for name in ("vdd_peak_v", "vdd_peak_ns", "clamp_gate_peak_v", *ZAP_STRESS):
        assert name not in f


# --------------------------------------------------------------------------
#  zapin bench
# --------------------------------------------------------------------------

MODES = ("ps", "ns", "pd", "nd")
# cases/zapin_fixture.sp's value of each stress (fixture parameter NAME_MODE,
# figures NAME_MODE_v and NAME_peak_v) in PS, NS, PD and ND; each mode
# holds the worst of some. MB's Vds is M4's Vgs, IREF - VSS.
ZAPIN_KNOWN = {
    "m1_vgs": (3.10, 3.11, 3.12, 3.13),
    "m1_vgb": (3.17, 3.18, 3.19, 3.16),
    "m1_vgd": (3.24, 3.25, 3.22, 3.23),
    "m1_vds": (3.31, 3.28, 3.29, 3.30),
    "m2_vds": (3.34, 3.35, 3.36, 3.37),
    "m2_vgs": (3.41, 3.42, 3.43, 3.40),
    "m2_vgd": (3.48, 3.49, 3.46, 3.47),
    "m3_vds": (3.55, 3.52, 3.53, 3.54),
    "m3_vgs": (3.58, 3.59, 3.60, 3.61),
    "m3_vgd": (3.65, 3.66, 3.67, 3.64),
    "m4_vds": (3.72, 3.73, 3.70, 3.71),
    "m4_vgs": (3.79, 3.76, 3.77, 3.78),
    "m4_vgd": (3.82, 3.83, 3.84, 3.85),
    "vdd": (3.89, 3.90, 3.91, 3.88),
}
ZAPIN_HBM = {"ps": 1.2, "ns": 1.1, "pd": 1.0, "nd": 0.9}
# each device's worst and the stresses it takes
ZAPIN_DEVICE = {
    "m1_gate_peak_v": ("m1_vgs", "m1_vgb", "m1_vgd"),
    "m2_peak_v": ("m2_vds", "m2_vgs", "m2_vgd"),
    "m3_peak_v": ("m3_vds", "m3_vgs", "m3_vgd"),
    "m4_peak_v": ("m4_vds", "m4_vgs", "m4_vgd"),
}


def zapin_values(over=None):
    """Each stress's value per mode, the fixture's with 'over' (NAME_MODE)."""
    over = over or {}
    return {name: {m: over.get(f"{name}_{m}", v) for m, v in zip(MODES, values)}
            for name, values in ZAPIN_KNOWN.items()}


def assert_zapin_figures(f, values):
    """Every mode's figures and the worsts over the modes and per device."""
    for name, per_mode in values.items():
        for m in MODES:
            assert f[f"{name}_{m}_v"] == pytest.approx(per_mode[m], rel=1e-4), (name, m)
        assert f[f"{name}_peak_v"] == pytest.approx(max(per_mode.values()), rel=1e-4), name
    for m in MODES:
        assert f[f"mb_vds_{m}_v"] == pytest.approx(values["m4_vgs"][m], rel=1e-4), m
    worst = {name: max(per_mode.values()) for name, per_mode in values.items()}
    assert f["mb_vds_peak_v"] == pytest.approx(worst["m4_vgs"], rel=1e-4)
    assert f["mb_peak_v"] == pytest.approx(worst["m4_vgs"], rel=1e-4)
    for device, stresses in ZAPIN_DEVICE.items():
        assert f[device] == pytest.approx(max(worst[s] for s in stresses), rel=1e-4), device


def test_zapin_known_answers(tmp_path):
    # Each mode's run gets its own peaks (cases/zapin_fixture.sp): every
    # stress |a - b| peaks negative with a positive rival half its size
    # (the PS rail's is the 2.77 V ramp ahead of its -3.89 V at 800 ns),
    # and either node alone reads half. The current follows pol.
    f = figures(tmp_path, "zapin")
    assert_zapin_figures(f, zapin_values())
    for m in MODES:
        assert f[f"hbm_{m}_a"] == pytest.approx(ZAPIN_HBM[m], rel=1e-4)
    # Worst of each device: vgd everywhere with the fixture's values.
    assert f["m1_gate_peak_v"] == pytest.approx(3.25, rel=1e-4)
    assert f["m2_peak_v"] == pytest.approx(3.49, rel=1e-4)
    assert f["m3_peak_v"] == pytest.approx(3.67, rel=1e-4)
    assert f["m4_peak_v"] == pytest.approx(3.85, rel=1e-4)
    assert f["vdd_peak_v"] == pytest.approx(3.91, rel=1e-4)
    # PS: rail(t) = 4*(605 - t)/600 V (t in ns) across 190 to 220 ns; the
    # gate is 0.95 of it to 200 ns (2.565 V), then falls linearly to 0 at
    # 210 ns.
    #   clamp_on: 2.565*(210 - t)/10 = 0.7 at t = 207.27 ns
    #   trig_hold: 0.2565*(210 - t) = 0.9*(4/600)*(605 - t) at t = 200.54 ns
    # Both read the last sample (at most 1 ns apart) at or before.
    assert 206.26 < f["clamp_on_ns"] <= 207.28
    assert 199.53 < f["trig_hold_ns"] <= 200.55
    # The zap current 1.2*(1005 - t)/1000 A at clamp_on (957.3 mA at
    # 207.27 ns), read at the sample at clamp_on or the next one.
    at_on = 1.2 * (1005 - f["clamp_on_ns"])
    assert at_on - 1.2 - 1e-3 <= f["hbm_left_ma"] <= at_on + 1e-3
    assert f["hbm_left_ma"] == pytest.approx(957.3, abs=2.5)


# Each stress of a device the largest in turn, at 5.0 V in one mode (the
# others at most 3.91 V); M1's Vds is no gate stress.
DEVICE_CASES = [(device, stress) for device, stresses in ZAPIN_DEVICE.items()
                for stress in stresses] + [("m1_gate_peak_v", "m1_vds")]


@pytest.mark.parametrize("k", range(len(DEVICE_CASES)))
def test_zapin_device_worst(tmp_path, k):
    device, stress = DEVICE_CASES[k]
    mode = MODES[k % 4]
    over = {f"{stress}_{mode}": 5.0}
    f = figures(tmp_path, "zapin", params=over)
    assert f[f"{stress}_{mode}_v"] == pytest.approx(5.0, rel=1e-4)
    assert f[f"{stress}_peak_v"] == pytest.approx(5.0, rel=1e-4)
    assert_zapin_figures(f, zapin_values(over))
    if stress in ZAPIN_DEVICE[device]:
        assert f[device] == pytest.approx(5.0, rel=1e-4)
    else:
        assert f[device] == pytest.approx(3.25, rel=1e-4)


@pytest.mark.parametrize("mode", MODES)
def test_zapin_worst_in_every_mode(tmp_path, mode):
    # Every stress and the rail 4.1 to 5.4 V in one mode, the others as in
    # the known answers (at most 3.91 V): every worst is that mode's.
    over = {f"{name}_{mode}": round(4.1 + 0.1 * i, 2) for i, name in enumerate(ZAPIN_KNOWN)}
    f = figures(tmp_path, "zapin", params=over)
    assert_zapin_figures(f, zapin_values(over))
    for i, name in enumerate(ZAPIN_KNOWN):
        assert f[f"{name}_peak_v"] == pytest.approx(4.1 + 0.1 * i, rel=1e-4), name
    assert f["m1_gate_peak_v"] == pytest.approx(4.3, rel=1e-4)
    assert f["mb_peak_v"] == pytest.approx(5.2, rel=1e-4)
    assert f["vdd_peak_v"] == pytest.approx(5.4, rel=1e-4)


@pytest.mark.parametrize("drop", [("Bclg",), ("Vvsc",), ("Vvc",)])
def test_zapin_missing_clamp_node_no_timing(tmp_path, drop):
    # the clamp's gate, the units' source or the units' rail left out
    f, _ = broken_run(tmp_path, "zapin", drop=drop)
    for name in ("clamp_on_ns", "trig_hold_ns", "hbm_left_ma"):
        assert name not in f


WORSTS = (*(f"{name}_peak_v" for name in ZAPIN_KNOWN), "mb_vds_peak_v", "mb_peak_v",
          *ZAPIN_DEVICE)


@pytest.mark.parametrize("drop, node", [
    ("Bg1", "xdut.g1"), ("Bs1", "xdut.s1"), ("Bx", "xdut.xcore.x"), ("Bd2", "xdut.d2"),
    ("Bg2", "xdut.g2"), ("Bg3", "xdut.g3"), ("Bsnk", "xdut.isnk"), ("Bir", "iref"),
    ("Bvdd", "vdd"),
])
def test_zapin_missing_node_no_worst(tmp_path, drop, node):
    f, log = broken_run(tmp_path, "zapin", drop=(drop,))
    assert f"v({node})" in log.lower()
    for name in WORSTS:
        assert name not in f
    for m in MODES:
        assert f"m1_vgs_{m}_v" not in f and f"vdd_{m}_v" not in f


@pytest.mark.parametrize("mode", MODES)
def test_zapin_stopped_mode_no_worst(tmp_path, mode):
    f, log = broken_run(tmp_path, "zapin", params={f"abort_{mode}": 1, "tkick": "2n"})
    assert "aborted" in log
    for name in (*(f"{s}_{mode}_v" for s in ZAPIN_KNOWN), f"mb_vds_{mode}_v", f"hbm_{mode}_a",
                 *WORSTS):
        assert name not in f
    # the other modes' figures stand
    for m in MODES:
        if m != mode:
            assert f[f"m1_vgs_{m}_v"] == pytest.approx(zapin_values()["m1_vgs"][m], rel=1e-4)
    if mode == "ps":
        for name in ("clamp_on_ns", "trig_hold_ns", "hbm_left_ma"):
            assert name not in f


# --------------------------------------------------------------------------
#  leak bench
# --------------------------------------------------------------------------

def test_leak_known_currents(tmp_path):
    # Vsup: 1.2 V/12 Mohm = 100 nA plus the 0 -> 4 nA ramp over the last
    # 10 us (2 nA mean): 102 nA, spread 4 nA. Vde: 1.2/24M + 0.6/60M = 50 +
    # 10 = 60 nA. Vrf: 0.6/20M - 10 nA = 20 nA.
    f = figures(tmp_path, "leak")
    assert f["leak_na"] == pytest.approx(102.0, rel=2e-3)
    assert f["leak_drift_na"] == pytest.approx(4.0, rel=2e-3)
    assert f["esd_vdd_leak_na"] == pytest.approx(60.0, rel=1e-4)
    assert f["esd_rfin_leak_na"] == pytest.approx(20.0, rel=1e-4)


def test_leak_is_a_time_average(tmp_path):
    # A 100 nA pulse for 1 us of the 10 us window adds 10 nA: 112 nA.
    f = figures(tmp_path, "leak", params={"ipulse": "100n", "tpul": "52u"})
    assert f["leak_na"] == pytest.approx(112.0, rel=0.01)


def test_leak_stopped_transient_no_figures(tmp_path):
    # The run stops at about 30 us, before the 50 us window.
    f, log = broken_run(tmp_path, "leak", params={"abort": 1})
    assert "aborted" in log
    for name in ("leak_na", "leak_drift_na", "esd_vdd_leak_na", "esd_rfin_leak_na"):
        assert name not in f


# --------------------------------------------------------------------------
#  clamp_ramp bench
# --------------------------------------------------------------------------

@pytest.mark.parametrize("params, peak_ma, peak_us", [
    # triangles of 0.2 mA at 3 us and 0.45 mA at 7 us over the ramp's
    # 1.2 V*t/10 us/1.2 Mohm (0.7 uA at 7 us): 0.4507 mA at 7 us
    ({}, 0.4507, 7.0),
    # swapped: 0.45 mA at 3 us (+0.3 uA) = 0.4503 mA at 3 us
    ({"i1": "0.45m", "i2": "0.2m", "g1": 0.15, "g2": 0.35}, 0.4503, 3.0),
])
def test_clamp_ramp_peaks_either_order(tmp_path, params, peak_ma, peak_us):
    # The 2 mA current back into the supply at 9 us and the gate's -0.8 V
    # dip at 5 us are no peaks; the gate peaks at 0.35 V (4 us or 8 us).
    f = figures(tmp_path, "clamp_ramp", params=params)
    assert f["ramp_peak_ma"] == pytest.approx(peak_ma, rel=1e-3)
    assert f["ramp_peak_us"] == pytest.approx(peak_us, abs=0.01)
    assert f["ramp_gate_peak_v"] == pytest.approx(0.35, rel=1e-4)


def test_clamp_ramp_missing_gate_node_no_figure(tmp_path):
    f, _ = broken_run(tmp_path, "clamp_ramp", drop=("Vga",))
    assert "ramp_gate_peak_v" not in f


def test_clamp_ramp_stopped_transient_no_figures(tmp_path):
    f, log = broken_run(tmp_path, "clamp_ramp", params={"abort": 1})
    assert "aborted" in log
    for name in ("ramp_peak_ma", "ramp_peak_us", "ramp_gate_peak_v"):
        assert name not in f
