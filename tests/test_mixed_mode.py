# ==========================================================================
#  test_mixed_mode.py  Known answers of the differential sp and noise benches
# ==========================================================================

import cmath
import importlib.util
import math
import shutil
from pathlib import Path

import pytest

import bench_harness as harness

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mixed_mode"
spec = importlib.util.spec_from_file_location("mixed_mode", ROOT / "benches" / "mixed_mode.py")
mm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mm)

FILES = ("sp_band.txt", "sp_stab.txt", "sp_nobond.txt", "sp_curve4.txt", "zvdd.txt")


def four_port(s11=0.2, s13=0.1, s21=2.75, s23=-2.25, s43=None, s12=0.03, s14=0.02,
              s22=0.25, s24=0.05):
    """The cases' single-ended entries, the N half mirroring the P half"""
    s43 = s21 if s43 is None else s43
    return {(1, 1): s11, (1, 2): s12, (1, 3): s13, (1, 4): s14,
            (2, 1): s21, (2, 2): s22, (2, 3): s23, (2, 4): s24,
            (3, 1): s13, (3, 2): s14, (3, 3): s11, (3, 4): s12,
            (4, 1): s23, (4, 2): s24, (4, 3): s43, (4, 4): s22}


def case_copy(tmp_path, name):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


# --------------------------------------------------------------------------
#  Conversion
# --------------------------------------------------------------------------
def test_ideal_differential_amplifier():
    # Outputs driven by +-0.1 S x (v1 - v3) into 25 ohm: S21 = S43 = 2.5,
    # S23 = S41 = -2.5. Sdd21 = (2.5 + 2.5 + 2.5 + 2.5)/2 = 5, Scc21 = 0,
    # no conversion. Pairing 1 with 2 (in with out) would give Sdd21 = 0.
    s = four_port(s11=0, s13=0, s21=2.5, s23=-2.5, s12=0, s14=0, s22=0, s24=0)
    m = mm.mixed_mode(s)
    assert m["dd"][2, 1] == pytest.approx(5.0)
    assert m["cc"][2, 1] == 0
    assert m["dc"][2, 1] == 0 and m["cd"][2, 1] == 0
    assert mm.db(m["dd"][2, 1]) == pytest.approx(13.9794, abs=1e-4)
    assert mm.db(m["cc"][2, 1]) == mm.FLOOR_DB


def test_conversion_of_the_balanced_case():
    # Sdd = (S_PP - S_PN - S_NP + S_NN)/2, Scc = (S_PP + S_PN + S_NP + S_NN)/2:
    # Sdd11 = (0.2 - 0.1 - 0.1 + 0.2)/2 = 0.1, Scc11 = 0.3; Sdd21 = (2.75 +
    # 2.25 + 2.25 + 2.75)/2 = 5, Scc21 = 0.5; Sdd12 = 0.01, Scc12 = 0.05;
    # Sdd22 = 0.2, Scc22 = 0.3. A sign swapped between the modes swaps 5 and 0.5.
    m = mm.mixed_mode(four_port())
    want = {"dd": {(1, 1): 0.1, (2, 1): 5.0, (1, 2): 0.01, (2, 2): 0.2},
            "cc": {(1, 1): 0.3, (2, 1): 0.5, (1, 2): 0.05, (2, 2): 0.3}}
    for mode, entries in want.items():
        for ij, v in entries.items():
            assert m[mode][ij] == pytest.approx(v, abs=1e-12), (mode, ij)
    for mode in ("dc", "cd"):
        assert all(abs(v) < 1e-15 for v in m[mode].values())


def test_conversion_of_an_unequal_half():
    # S43 = 2.5 at -20 deg = 2.349232 - j0.855050, the rest as balanced:
    # Sdc21 = (S21 + S23 - S41 - S43)/2 = (2.75 - S43)/2 = 0.200384 + j0.427525,
    # Scd21 = (S21 - S23 + S41 - S43)/2, the same here; Sdd21 = (7.25 + S43)/2.
    s43 = cmath.rect(2.5, math.radians(-20))
    m = mm.mixed_mode(four_port(s43=s43))
    assert m["dc"][2, 1] == pytest.approx(0.200384 + 0.427525j, abs=1e-6)
    assert m["cd"][2, 1] == pytest.approx(0.200384 + 0.427525j, abs=1e-6)
    assert m["dd"][2, 1] == pytest.approx(4.799616 - 0.427525j, abs=1e-6)
    assert m["cc"][2, 1] == pytest.approx(0.299616 - 0.427525j, abs=1e-6)
    # unequal entries on the N side only: Sdc and Scd differ in sign of S41's share
    m = mm.mixed_mode({**four_port(), (4, 1): -2.0})
    assert m["dc"][2, 1] == pytest.approx((2.75 - 2.25 + 2.0 - 2.75) / 2)
    assert m["cd"][2, 1] == pytest.approx((2.75 + 2.25 - 2.0 - 2.75) / 2)


def test_imbalance_of_the_halves():
    # S21 2 at 30 deg, S43 1 at -20 deg: 6.0206 dB and 50 deg apart, either
    # way round; 170 and -170 deg are 20 deg apart, not 340.
    def s(s21, s43):
        return {(2, 1): s21, (4, 3): s43}
    a, b = cmath.rect(2, math.radians(30)), cmath.rect(1, math.radians(-20))
    for pair in ((a, b), (b, a)):
        gain, phase = mm.imbalance(s(*pair))
        assert gain == pytest.approx(6.0206, abs=1e-4) and phase == pytest.approx(50.0)
    gain, phase = mm.imbalance(s(cmath.rect(1, math.radians(170)), cmath.rect(1, math.radians(-170))))
    assert gain == pytest.approx(0, abs=1e-12) and phase == pytest.approx(20.0)
    with pytest.raises(mm.MixedModeError, match="no gain"):
        mm.imbalance(s(1.0, 0))


# --------------------------------------------------------------------------
#  K and mu
# --------------------------------------------------------------------------
def test_k_mu_known_two_ports():
    # Matched 6 dB pad: K = (1 + 0.0625)/(2*0.25) = 2.125, mu = 1/0.25 = 4
    k, mu = mm.k_mu({(1, 1): 0, (1, 2): 0.5, (2, 1): 0.5, (2, 2): 0})
    assert k == pytest.approx(2.125) and mu == pytest.approx(4.0)
    # Pozar's potentially unstable transistor (Microwave Engineering, 4th
    # ed., example 12.1): K = 0.607, |delta| = 0.696
    t = {(1, 1): cmath.rect(0.894, math.radians(-60.6)), (1, 2): cmath.rect(0.020, math.radians(62.4)),
         (2, 1): cmath.rect(3.122, math.radians(123.6)), (2, 2): cmath.rect(0.781, math.radians(-27.6))}
    k, mu = mm.k_mu(t)
    assert k == pytest.approx(0.607, abs=1e-3)
    assert mu < 1
    with pytest.raises(mm.MixedModeError, match="S12\\*S21 is zero"):
        mm.k_mu({(1, 1): 0, (1, 2): 0, (2, 1): 5, (2, 2): 0})


def test_worst_picking_both_orders():
    assert mm.least([3.0, 1.0, 2.0], [1, 2, 3]) == (1.0, 2)
    assert mm.least([1.0, 3.0], [1, 2]) == (1.0, 1)
    assert mm.least([3.0, 1.0], [1, 2]) == (1.0, 2)
    assert mm.most([-20.0, -10.0], [1, 2]) == (-10.0, 2)
    assert mm.most([-10.0, -20.0], [1, 2]) == (-10.0, 1)
    for pick in (mm.least, mm.most):
        with pytest.raises(mm.MixedModeError):
            pick([], [])


# --------------------------------------------------------------------------
#  Figures from the typed cases
# --------------------------------------------------------------------------
def test_balanced_case(tmp_path, capsys):
    # Band: 2.40 and 2.45 GHz as above; 2.50 GHz S11 = S33 = 0.25 and
    # S21 = S43 = 2.5: Sdd11 0.15 (-16.478 dB), Sdd21 4.75 (13.534 dB).
    # Stability: 0.1 GHz as above, Sdd delta = 0.02 - 0.05, K = 0.9509/0.1 =
    # 9.509; 10 GHz S12 = 0.06, S14 = 0.04: Sdd12 0.02, delta -0.08, K =
    # 0.9564/0.2 = 4.782, mu = 0.99/(0.208 + 0.1) = 3.21429; Scc12 0.1,
    # delta 0.04, K = 0.8216/0.1 = 8.216, mu = 0.91/(0.288 + 0.05) = 2.69231.
    # Bond shorted: S21 = S43 = 2.76, Scc21 0.51, 0.172 dB above 0.5.
    # |Z(VDD)| 0.5 and 2.0 ohm.
    folder = case_copy(tmp_path, "balanced")
    assert mm.main([str(folder)]) == 0
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    f = {k: float(v) for k, v in out.items()}
    assert f["s11_max_db"] == pytest.approx(-16.4782, abs=1e-4)
    assert f["s11_db"] == pytest.approx(-20.0, abs=1e-4)
    assert f["s21_db"] == pytest.approx(13.9794, abs=1e-4)
    assert f["s21_min_db"] == pytest.approx(13.5339, abs=1e-4)
    assert f["kmin"] == pytest.approx(4.782, abs=1e-4)
    assert f["mu_min"] == pytest.approx(3.2143, abs=1e-4)
    assert f["kcm_min"] == pytest.approx(8.216, abs=1e-4)
    assert f["mucm_min"] == pytest.approx(2.6923, abs=1e-4)
    assert f["scc21_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert f["scc21_nobond_db"] == pytest.approx(-5.8486, abs=1e-4)
    assert f["scc21_bond_delta_db"] == pytest.approx(0.1720, abs=1e-4)
    assert f["zvdd_max_ohm"] == pytest.approx(2.0) and f["zvdd_cm_ohm"] == pytest.approx(4.0)
    assert f["gain_imbalance_db"] == 0 and f["phase_imbalance_deg"] == 0
    assert f["sdc21_db"] == mm.FLOOR_DB and f["conversion_max_db"] == mm.FLOOR_DB
    # the datasheet's curves: Sdd11 -20 dB and Sdd21 13.979 dB, then 13.534 dB
    rows = (folder / "sp_curves.txt").read_text().splitlines()
    assert rows[0].split() == ["frequency", "s11_curve_db", "s21_curve_db"]
    assert [float(x) for x in rows[1].split()] == pytest.approx([1.5e9, -20.0, 13.9794], abs=1e-4)
    assert float(rows[2].split()[2]) == pytest.approx(13.5339, abs=1e-4)


def test_asymmetric_case(tmp_path):
    # S43 = 2.5 at -20 deg throughout. At 2.45 GHz Sdd21 = 4.799616 -
    # j0.427525 (13.6585 dB), Scc21 = 0.299616 - j0.427525 (-5.6456 dB),
    # Sdc21 = Scd21 = 0.200384 + j0.427525 (-6.5183 dB), every other
    # conversion 0; halves 20 log(2.75/2.5) = 0.8279 dB and 20 deg apart.
    # The worst ends the other way: 2.40 GHz holds S11 = S33 = 0.25 (Sdd11
    # 0.15) and S21 = 2.5 (Sdd21 (7.0 + S43)/2, 13.4311 dB); 0.1 GHz holds
    # S12 = 0.06, S14 = 0.04 (Sdd K 4.9591, mu 3.2569; Scc K 7.9055, mu 2.7206).
    # Bond shorted: S21 = 2.70, Scc21 (-4.5 + 2.70 + S43)/2 (-5.8806 dB).
    # |Z(VDD)| 3.0 ohm at 0.1 GHz, 1.0 at 10 GHz.
    f = mm.figures(case_copy(tmp_path, "asymmetric"))
    assert f["s11_max_db"] == pytest.approx(-16.4782, abs=1e-4)
    assert f["s21_db"] == pytest.approx(13.6585, abs=1e-4)
    assert f["s21_min_db"] == pytest.approx(13.4311, abs=1e-4)
    assert f["kmin"] == pytest.approx(4.9591, abs=1e-4)
    assert f["mu_min"] == pytest.approx(3.2569, abs=1e-4)
    assert f["kcm_min"] == pytest.approx(7.9055, abs=1e-4)
    assert f["mucm_min"] == pytest.approx(2.7206, abs=1e-4)
    assert f["scc21_db"] == pytest.approx(-5.6456, abs=1e-4)
    assert f["scc21_nobond_db"] == pytest.approx(-5.8806, abs=1e-4)
    assert f["scc21_bond_delta_db"] == pytest.approx(0.2350, abs=1e-4)
    assert f["zvdd_max_ohm"] == pytest.approx(3.0) and f["zvdd_cm_ohm"] == pytest.approx(6.0)
    assert f["gain_imbalance_db"] == pytest.approx(0.8279, abs=1e-4)
    assert f["phase_imbalance_deg"] == pytest.approx(20.0, abs=1e-6)
    assert f["sdc21_db"] == pytest.approx(-6.5183, abs=1e-4)
    assert f["scd21_db"] == pytest.approx(-6.5183, abs=1e-4)
    assert f["conversion_max_db"] == pytest.approx(-6.5183, abs=1e-4)


# --------------------------------------------------------------------------
#  Missing and garbled input
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(tmp_path, capsys, name):
    folder = case_copy(tmp_path, "balanced")
    (folder / name).unlink()
    assert mm.main([str(folder)]) == 1
    err = capsys.readouterr().err
    assert err.startswith("mixed_mode: error:") and name in err and "can't be read" in err


@pytest.mark.parametrize("name, edit, message", [
    ("sp_band.txt", lambda t: t.replace("2.750000000000e+00", "2.75e+0O", 1), "not a number"),
    ("sp_band.txt", lambda t: t.replace("2.750000000000e+00", "nan", 1), "not finite"),
    ("sp_band.txt", lambda t: t.rsplit(" ", 2)[0] + "\n", "numbers, not 33"),
    ("sp_band.txt", lambda t: t.replace("S_2_1 S_2_1", "S_2_1 S_2_2", 1), "header"),
    ("sp_band.txt", lambda t: t.replace("2.450000000000e+09", "2.440000000000e+09"), "no point at 2.45e"),
    ("sp_band.txt", lambda t: t.replace("2.500000000000e+09", "2.300000000000e+09"), "does not rise"),
    ("sp_band.txt", lambda t: t.splitlines()[0] + "\n", "no data rows"),
    ("sp_band.txt", lambda t: "", "is empty"),
    ("sp_stab.txt", lambda t: t.replace("1.000000000000e+10", "5.000000000000e+09"), "not 1e\\+08 to 1e\\+10"),
    ("sp_nobond.txt", lambda t: t + t.splitlines()[1].replace("2.45", "2.46") + "\n", "not one"),
    ("zvdd.txt", lambda t: t.replace("5.000000000000e-01", "0").replace("2.000000000000e+00", "0"),
     "probe drove nothing"),
    ("zvdd.txt", lambda t: t.replace("zvdd", "vdd"), "header"),
])
def test_garbled_file_fails(tmp_path, capsys, name, edit, message):
    folder = case_copy(tmp_path, "balanced")
    path = folder / name
    path.write_text(edit(path.read_text()))
    with pytest.raises(mm.MixedModeError, match=message):
        mm.figures(folder)
    assert mm.main([str(folder)]) == 1
    assert capsys.readouterr().out == ""


def test_no_folder_fails(capsys):
    assert mm.main([], env={}) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# --------------------------------------------------------------------------
#  The deck's control block over cases/sp_diff_fixture.sp
# --------------------------------------------------------------------------
def deck_figures(tmp_path, **kw):
    _, log = harness.run(tmp_path, "sp_diff", **kw)
    return mm.figures(tmp_path)


def test_sp_diff_balanced_pads(tmp_path):
    # A matched 6 dB T pad in each half, shunt arms to VDD, 1 nH to ground.
    # Differential: VDD carries nothing, so Sdd is the pad's: Sdd21 0.5
    # (-6.0206 dB), Sdd11 0, K 2.125, mu 4, at 1 nH and shorted alike.
    # Common mode: both arms' current in the wire, each arm 200/3 + jw2n
    # ohm; at 2.45 GHz X = 30.788 ohm, Scc21 = 0.52165 + j0.07030 (-5.5743 dB),
    # 0.4463 dB from the pad's -6.0206 dB with the wire shorted.
    # |Z(VDD)|: 1 nH || 50 ohm (two halves of 100 ohm), 39.124 ohm at 10 GHz.
    f = deck_figures(tmp_path)
    assert f["s21_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert f["s21_min_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert f["sdd21_nobond_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert f["s11_max_db"] < -100
    assert f["kmin"] == pytest.approx(2.125, rel=1e-6)
    assert f["mu_min"] == pytest.approx(4.0, rel=1e-6)
    assert f["scc21_db"] == pytest.approx(-5.5743, abs=1e-4)
    assert f["scc21_nobond_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert f["scc21_bond_delta_db"] == pytest.approx(0.4463, abs=1e-4)
    assert f["zvdd_max_ohm"] == pytest.approx(39.124, rel=1e-4)
    assert f["zvdd_cm_ohm"] == pytest.approx(78.248, rel=1e-4)
    assert f["gain_imbalance_db"] == 0 and f["conversion_max_db"] == mm.FLOOR_DB


def test_sp_diff_unequal_halves(tmp_path):
    # Wire at 1 fH in the sweeps, so the halves are apart; the N half's
    # shunt arm 100 ohm: ABCD A = 7/6, B = 36.111, C = 0.01, S43 = 2/3.5556
    # = 0.5625, S33 = 0.0625. Sdd21 = (0.5 + 0.5625)/2 = 0.53125 (-5.4940 dB),
    # Sdd11 = 0.03125 (-30.103 dB), Sdc21 = Scd21 = Sdc11 = -0.03125
    # (-30.103 dB); delta = 0.03125^2 - 0.53125^2 = -0.28125,
    # K = 1.0771484/0.5644531 = 1.90830, mu = 0.9990234/0.3222656 = 3.1.
    # Halves 20 log(0.5625/0.5) = 1.0231 dB apart.
    f = deck_figures(tmp_path, params={"lb": "1e-15", "rshn": 100})
    assert f["s21_db"] == pytest.approx(-5.4940, abs=1e-4)
    assert f["s11_max_db"] == pytest.approx(-30.103, abs=1e-3)
    assert f["kmin"] == pytest.approx(1.90830, rel=1e-5)
    assert f["mu_min"] == pytest.approx(3.1, rel=1e-5)
    assert f["gain_imbalance_db"] == pytest.approx(1.0231, abs=1e-4)
    assert f["phase_imbalance_deg"] == pytest.approx(0, abs=1e-4)
    assert f["sdc21_db"] == pytest.approx(-30.103, abs=1e-3)
    assert f["scd21_db"] == pytest.approx(-30.103, abs=1e-3)
    assert f["conversion_max_db"] == pytest.approx(-30.103, abs=1e-3)


@pytest.mark.parametrize("drop, missing", [(("Izv",), "zvdd.txt"), (("Lbond",), "sp_nobond.txt")])
def test_sp_diff_unchecked_run_leaves_no_figures(tmp_path, drop, missing):
    # No probe: |Z(VDD)| is 0 and the deck writes no file; no wire: the
    # alter fails and the shorted run writes none. The post then fails.
    harness.run(tmp_path, "sp_diff", drop=drop, clean=False)
    assert not (tmp_path / missing).exists()
    with pytest.raises(mm.MixedModeError, match=f"{missing} can't be read"):
        mm.figures(tmp_path)


# --------------------------------------------------------------------------
#  noise_diff's control block over cases/noise_diff_fixture.sp
# --------------------------------------------------------------------------
K_B = 1.380649e-23
T_RUN = 300.15                  # K, ngspice's 27 C


def test_noise_diff_fixture_holds_the_decks_balun():
    deck = {" ".join(l.split()) for l in harness.deck_text("noise_diff").splitlines()}
    fixture = harness.fixture_text("noise_diff")
    for name in ("Vs", "EsrcP", "EsrcN", "RsP", "RsN", "RloadP", "RloadN"):
        line = next(l for l in fixture.splitlines() if l.split() and l.split()[0] == name)
        assert " ".join(line.split()) in deck, name


def test_noise_diff_known_answers(tmp_path):
    # Each side's 50 ohm source drives its noisy shunt Rsh beside the
    # noiseless load. Against 4kT0*100 ohm at the differential EMF a side
    # adds (T/T0)(50/Rsh)/2 to F - 1, whatever the noiseless shunts, so
    # both sides give T/T0 = 300.15/290 = 1.035, 3.0856 dB; the common-mode
    # 100 ohm cancels. A 50 ohm reference would read 4.871 dB, an EMF not
    # split (+-1 V a side) 1.000 dB.
    f, _ = harness.run(tmp_path / "both", "noise_diff")
    assert f["nf_db"] == pytest.approx(10 * math.log10(1 + T_RUN / 290), abs=1e-4)
    assert f["nf_db"] == pytest.approx(3.0856, abs=1e-4)
    rows = (tmp_path / "both" / "noise_nf.txt").read_text().split("\n")[1:]
    values = [float(r.split()[1]) for r in rows if r.strip()]
    assert len(values) == 41 and values == pytest.approx([3.0856] * 41, abs=1e-4)
    # the N side's shunt noiseless: half the excess, 1.8113 dB
    f, _ = harness.run(tmp_path / "p", "noise_diff", params={"rshn": "1e12", "rshnq": 50})
    assert f["nf_db"] == pytest.approx(10 * math.log10(1 + T_RUN / 290 / 2), abs=1e-4)
    # both shunts noiseless: only the common-mode 100 ohm is left, and the
    # differential output cancels it
    f, _ = harness.run(tmp_path / "cm", "noise_diff",
                       params={"rshn": "1e12", "rshnq": 50, "rshp": "1e12", "rshpq": 50})
    assert f["nf_db"] < 1e-6
