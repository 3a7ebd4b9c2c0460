# ==========================================================================
#  test_fullcap.py  Tests of the netlist-form benches' own code
# ==========================================================================

import importlib.util
from pathlib import Path

import pytest

import bench_harness as harness

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "fullcap"
MERGE = ROOT / "tests" / "cases" / "merge"
spec = importlib.util.spec_from_file_location("fullcap", ROOT / "benches" / "fullcap.py")
fullcap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(fullcap)
forms = fullcap.netlist_forms


# --------------------------------------------------------------------------
#  Netlist forms
# --------------------------------------------------------------------------
def test_restores_every_pre_layout_0():
    text, counts = forms.full_capacitance((CASES / "cells.spice").read_text())
    assert counts == {"sagrin_core": 2, "sagrin_esd": 1}
    assert "pre_layout=0 " not in text and "PRE_LAYOUT = 0 " not in text
    assert text.count("pre_layout=1 rfmode=1") == 1
    assert "PRE_LAYOUT = 1 rfmode=1" in text
    # other values, devices and capacitors untouched
    assert "pre_layout=0.5" in text
    assert "C0 G1 VSS 1.5f" in text
    assert "XM3 VDD IN ISNK VSS sg13_lv_nmos w=5u l=0.13u ng=1 rfmode=1" in text


@pytest.mark.parametrize("form, message", [
    ("full", "no MOS at pre_layout=0"),
    ("drawn", "holds no extracted MOS"),
    ("extracted", "no MOS at pre_layout=0"),
])
def test_schematic_netlist_fails(form, message):
    with pytest.raises(forms.FormError, match=message):
        forms.form(form, (CASES / "schematic.spice").read_text(), MERGE)
    with pytest.raises(forms.FormError, match=message.replace("holds", "") if form != "drawn"
                       else "is empty"):
        forms.form(form, "", MERGE)


def test_device_outside_subcircuit_fails():
    for form in ("full", "drawn"):
        with pytest.raises(forms.FormError, match="outside a subcircuit"):
            forms.form(form, (CASES / "outside.spice").read_text(), MERGE)


def test_drawn_form_merges_into_the_schematic_instances():
    text, counts = forms.form("drawn", (MERGE / "drawn_fingers.spice").read_text(), MERGE)
    assert forms.about("drawn", counts) == ("fingers merged into the drawn devices at "
                                            "pre_layout=1 (blk 7 into 3)")
    assert "pre_layout=0" not in text.replace("X7 VSS VSS VSS VSS sg13_lv_nmos ad=0.57p pd=3.38u "
                                              "as=0 ps=0 w=3u l=0.18u pre_layout=0", "")
    assert text.count(" pre_layout=1") == 3


def test_full_and_extracted_forms_say_what_they_are():
    text = (CASES / "cells.spice").read_text()
    full, counts = forms.form("full", text, MERGE)
    assert forms.about("full", counts) == "pre_layout=1 restored on 3 MOS (core 2, esd 1)"
    same, counts = forms.form("extracted", text, MERGE)
    assert same == text and forms.about("extracted", counts) == "as signoff gives it"
    with pytest.raises(forms.FormError, match="no netlist form 'nokit'"):
        forms.form("nokit", text, MERGE)


# --------------------------------------------------------------------------
#  Worst pad
# --------------------------------------------------------------------------
def test_worst_s11_both_orders():
    assert fullcap.worst_s11({80e-15: -11.0, 100e-15: -9.8, 120e-15: -8.7}) == (-8.7, 120e-15)
    assert fullcap.worst_s11({120e-15: -14.0, 100e-15: -12.0, 80e-15: -9.5}) == (-9.5, 80e-15)
    assert fullcap.worst_s11({80e-15: -20.0, 120e-15: -20.5}) == (-20.0, 80e-15)


def test_worst_s11_of_nothing_fails():
    with pytest.raises(fullcap.FullCapError, match="no S11"):
        fullcap.worst_s11({})


# --------------------------------------------------------------------------
#  Inputs
# --------------------------------------------------------------------------
@pytest.mark.parametrize("form, bench", [("full", "fullcap"), ("drawn", "drawn")])
def test_missing_environment_fails(tmp_path, form, bench):
    env = {"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n", "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(fullcap.model.BenchError, match=f"SIGNOFF_CPAD is not set: the {bench} bench"):
        fullcap.run(env, form)
    with pytest.raises(fullcap.FullCapError, match="no bench for the netlist form 'nokit'"):
        fullcap.run(env, "nokit")


def test_schematic_netlist_fails_before_any_run(tmp_path):
    # the buffer-only cells of a schematic run: no form, no deck written
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "cells.spice").read_text().replace("pre_layout=0", "pre_layout=1")
                       .replace("PRE_LAYOUT = 0", "pre_layout=1")
                       + "".join(f".subckt {c} a\n.ends\n" for c in ("sagrin_bias", "sagrin_clamp")))
    env = {"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(netlist),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CPAD": "1e-13"}
    for form in ("full", "drawn"):
        with pytest.raises(fullcap.FullCapError, match="no MOS at pre_layout=0|no extracted MOS"):
            fullcap.run(env, form)
    assert not list(tmp_path.glob("*.sp"))


def test_missing_netlist_fails(tmp_path):
    env = {"SIGNOFF_HEADER": str(tmp_path / "h"), "SIGNOFF_NETLIST": str(tmp_path / "none.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CPAD": "1e-13"}
    with pytest.raises(fullcap.match.SizingError, match="can't be read"):
        fullcap.run(env)


def test_garbled_figure_fails():
    with pytest.raises(fullcap.match.SizingError, match="s21_db is not a number"):
        fullcap.match.read_figures((CASES / "sp_garbled.log").read_text(), fullcap.SP_FIGURES,
                                   "sp_garbled.log")
    with pytest.raises(fullcap.match.SizingError, match="no nfmin_db"):
        fullcap.match.read_figures("nf_sp_db = 1.7\n", fullcap.NFMIN_FIGURES, "nfmin.log")


@pytest.mark.parametrize("form, bench", [("full", "fullcap"), ("drawn", "drawn")])
def test_main_reports_error(tmp_path, capsys, form, bench):
    assert fullcap.main([form], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert f"{bench}: error:" in capsys.readouterr().err


# --------------------------------------------------------------------------
#  Input capacitances (benches/cin.sp over tests/cases/cin_fixture.sp)
# --------------------------------------------------------------------------
def test_cin_known_answers_both_ways(tmp_path):
    figures, _ = harness.run(tmp_path / "a", "cin")
    assert figures["cg1_ff"] == pytest.approx(400.0, rel=1e-3)
    assert figures["cesd_ff"] == pytest.approx(110.0, rel=1e-3)
    figures, _ = harness.run(tmp_path / "b", "cin", params={"cg1": "110f", "cesd": "400f"})
    assert figures["cg1_ff"] == pytest.approx(110.0, rel=1e-3)
    assert figures["cesd_ff"] == pytest.approx(400.0, rel=1e-3)


def test_cin_takes_each_bias_from_the_chip(tmp_path):
    # the fixture's chip sits at G1 0.55 V, S1 20 mV, G2 1.15 V, D2 1.1 V,
    # RFIN 0.54 V and VDD 1.19 V; the drives start at 0 V
    figures, _ = harness.run(tmp_path, "cin")
    bias = {k: figures[f"bias_{k}_v"] for k in ("g1", "s1", "g2", "d2", "rf", "vdd")}
    assert bias == pytest.approx(dict(g1=0.55, s1=0.02, g2=1.15, d2=1.1, rf=0.54, vdd=1.19))
    assert figures["held_g1_v"] == pytest.approx(0.55) and figures["held_rf_v"] == pytest.approx(0.54)


def test_cin_without_the_chip_gives_no_figure(tmp_path):
    figures, _ = harness.run(tmp_path, "cin", drop=("Xchip",), clean=False)
    assert "cg1_ff" not in figures and "cesd_ff" not in figures


def test_cin_missing_source_gives_no_figure(tmp_path):
    figures, _ = harness.run(tmp_path, "cin", drop=("Vrf",), clean=False)
    assert "cesd_ff" not in figures
    assert figures["cg1_ff"] == pytest.approx(400.0, rel=1e-3)


# --------------------------------------------------------------------------
#  NFmin (benches/nfmin.sp over a matched 6.02 dB pad)
# --------------------------------------------------------------------------
def test_nfmin_known_answers_at_t0(tmp_path):
    # at 290 K, a matched pad of loss 4 behind a series 50 ohm reactance:
    # NFmin = 10 log10(4) = 6.021 dB; NF with |Gs|^2 = 0.2 into the pad,
    # 1/Ga = 4 (1 - 0.2/16)/0.8 = 4.9375, 6.935 dB
    figures, _ = harness.run(tmp_path, "nfmin")
    assert figures["nfmin_db"] == pytest.approx(6.0206, abs=0.002)
    assert figures["nf_sp_db"] == pytest.approx(6.9351, abs=0.002)


def test_nfmin_counts_the_source_at_290_k(tmp_path):
    # the pad alone at 85 C: F - 1 = 3 x 358.15/290, 6.726 dB for both; the
    # simulator's own figures, at the circuit's temperature, read 6.021 dB
    figures, _ = harness.run(tmp_path, "nfmin", fixture="nfmin_hot")
    assert figures["nfmin_db"] == pytest.approx(6.7256, abs=0.002)
    assert figures["nf_sp_db"] == pytest.approx(6.7256, abs=0.002)


def test_nfmin_taken_only_beside_the_noise_decks_nf():
    assert fullcap.check_nfmin(1.678, 1.678, 1.613) == 1.613
    with pytest.raises(fullcap.FullCapError, match="is not the noise deck's"):
        fullcap.check_nfmin(1.678, 1.700, 1.613)
    with pytest.raises(fullcap.FullCapError, match="is not the noise deck's"):
        fullcap.check_nfmin(1.700, 1.678, 1.613)
    with pytest.raises(fullcap.FullCapError, match="NFmin 1.7000 dB lies above"):
        fullcap.check_nfmin(1.678, 1.678, 1.700)


def test_nfmin_without_a_noise_run_gives_no_figure(tmp_path):
    figures, _ = harness.run(tmp_path, "nfmin", drop=("Rbond",), clean=False)
    assert "nfmin_db" not in figures and "nf_sp_db" not in figures
