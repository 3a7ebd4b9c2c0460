# ==========================================================================
#  test_noise_shares.py  Known answers of benches/noise_shares.py
# ==========================================================================

import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("noise_shares", ROOT / "benches" / "noise_shares.py")
noise_shares = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_shares)


def read_case(name):
    return noise_shares.read_spectra((ROOT / "tests" / "cases" / name).read_text())


def test_known_answer():
    # 4 k T0 R at 290 K and 50 ohm is 8.0078e-19 V^2/Hz, 0.89486 nV/rtHz: an
    # input-referred 0.89486 nV/rtHz gives F = 2, NF = 3.0103 dB. The output is
    # twice the input (gain 2), so the source's output density would be
    # 1.78972 nV/rtHz; M1 at 1.54994 nV/rtHz has share 0.75, L_G at 0.89486
    # nV/rtHz share 0.25 (a MOS's parts beside its total are not counted again).
    nf_db, parts, nf_sum_db = noise_shares.shares(read_case("noise_two_devices.txt"))
    assert nf_db == pytest.approx(3.0103, abs=1e-3)
    assert parts["core_m1"] == pytest.approx(0.75, rel=1e-5)
    assert parts["lg"] == pytest.approx(0.25, rel=1e-5)
    assert nf_sum_db == pytest.approx(nf_db, abs=1e-4)
    assert noise_shares.report(read_case("noise_two_devices.txt"))[-1] == "nf_shares_db = 3.0103"


def test_shares_must_add_up():
    values = read_case("noise_two_devices.txt")
    values["onoise_r.xlg.r1"] *= 2  # L_G share 1.0: the parts add to 1.75, F says 1.0
    with pytest.raises(noise_shares.NoiseFileError, match="add up"):
        noise_shares.report(values)


def test_parts_not_counted_twice_and_order():
    # inoise^2 = 4 k T0 R * 6: F = 7; gain 1, so the shares are density^2 / (4 k T0 R).
    unit = (4 * 1.380649e-23 * 290 * 50) ** 0.5
    values = {"inoise_spectrum": unit * 6 ** 0.5, "onoise_spectrum": unit * 6 ** 0.5,
              "onoise_n.xdut.xa.nx": 2.0 * unit, "onoise_n.xdut.xa.nx_idid": 2.0 * unit,
              "onoise_n.xdut.xb.ny": 2.0 ** 0.5 * unit, "onoise_n.xdut.xb.ny_idid": 2.0 ** 0.5 * unit}
    lines = noise_shares.report(values)
    assert lines[0] == "share_a = 4.00000"
    assert lines[1] == "share_b = 2.00000"
    values["onoise_n.xdut.xa.nx"], values["onoise_n.xdut.xb.ny"] = 2.0 ** 0.5 * unit, 2.0 * unit
    lines = noise_shares.report(values)
    assert lines[0] == "share_b = 4.00000"
    assert lines[1] == "share_a = 2.00000"


@pytest.mark.parametrize("text, message", [
    ("", "wrote nothing"),
    ("onoise_spectrum = abc\n", "not a number"),
    ("onoise_spectrum 1e-9\n", "not 'name = number'"),
    ("onoise_spectrum = -1e-9\ninoise_spectrum = 1e-9\n", "finite density"),
    ("onoise_spectrum = 1e-9\n", "no inoise_spectrum"),
    ("onoise_spectrum = 1e-9\ninoise_spectrum = 0\n", "total noise is zero"),
])
def test_garbled_input_fails(text, message):
    with pytest.raises(noise_shares.NoiseFileError, match=message):
        noise_shares.shares(noise_shares.read_spectra(text))


def test_missing_file_fails(tmp_path, capsys):
    assert noise_shares.main(["noise_shares", str(tmp_path / "absent.txt")]) == 1
    assert "absent.txt" in capsys.readouterr().err


def test_fingers_count_as_one_device():
    # Two fingers of M1 at densities whose squares are 1 and 3 units, and L_G
    # at 2 units: gain 1, F - 1 = 6, so M1 carries 4 and L_G 2; a stray
    # finger number must not split M1 into two devices.
    unit = (4 * 1.380649e-23 * 290 * 50) ** 0.5
    values = {"inoise_spectrum": unit * 6 ** 0.5, "onoise_spectrum": unit * 6 ** 0.5,
              "onoise_n.xdut.xcore.xm1_01.nsg13_lv_nmos": unit,
              "onoise_n.xdut.xcore.xm1_02.nsg13_lv_nmos": 3 ** 0.5 * unit,
              "onoise_r.xdut.xlg.r1": 2 ** 0.5 * unit}
    _, parts, _ = noise_shares.shares(values)
    assert parts == pytest.approx({"core_m1": 4.0, "lg": 2.0}, rel=1e-9, abs=0)


def test_extracted_fingers_counted_by_gate_net():
    # Magic's X3 and X7 are M1 fingers (gate G1), X5 is an M2 finger (G2):
    # squares 1 and 3 units on G1, 2 on G2, gain 1, F - 1 = 6.
    cells = (".subckt sagrin_core G1 S1 G2 D2 VDD VSS\n"
             "X3 x G1 S1 VSS sg13_lv_nmos w=3u l=0.18u\n"
             "X5 D2 G2 x VSS sg13_lv_nmos w=5u l=0.13u\n"
             "X7 S1 G1 x VSS sg13_lv_nmos w=3u l=0.18u\n"
             "X9 D2 VDD cap_cmim w=38u l=38u\n"
             ".ends\n")
    gates = noise_shares.gate_nets(cells)
    assert gates == {"sagrin_core": {"x3": "g1", "x5": "g2", "x7": "g1", "x9": "cap_cmim_d2_vdd"}}
    unit = (4 * 1.380649e-23 * 290 * 50) ** 0.5
    values = {"inoise_spectrum": unit * 6 ** 0.5, "onoise_spectrum": unit * 6 ** 0.5,
              "onoise_n.xdut.xcore.x3.nsg13_lv_nmos": unit,
              "onoise_n.xdut.xcore.x7.nsg13_lv_nmos": 3 ** 0.5 * unit,
              "onoise_n.xdut.xcore.x5.nsg13_lv_nmos": 2 ** 0.5 * unit}
    _, parts, _ = noise_shares.shares(values, gates=gates)
    assert parts == pytest.approx({"core_g1": 4.0, "core_g2": 2.0}, rel=1e-9, abs=0)
    # without the netlist each finger stays on its own
    _, parts, _ = noise_shares.shares(values)
    assert set(parts) == {"core_3", "core_5", "core_7"}


def test_main_reads_cells_beside_the_spectra(tmp_path, capsys):
    unit = (4 * 1.380649e-23 * 290 * 50) ** 0.5
    (tmp_path / "noise_spectra.txt").write_text(
        f"inoise_spectrum = {unit!r}\nonoise_spectrum = {unit!r}\n"
        f"onoise_n.xdut.xcore.x3.nsg13_lv_nmos = {unit!r}\n"
        f"onoise_n.xdut.xcore.x4.nsg13_lv_nmos = 0.0\n")
    (tmp_path / "cells.spice").write_text(
        ".subckt sagrin_core G1 S1\nX3 x G1 S1 VSS sg13_lv_nmos w=3u l=0.18u\n.ends\n")
    assert noise_shares.main(["noise_shares", str(tmp_path / "noise_spectra.txt")]) == 0
    out = capsys.readouterr().out
    assert "share_core_g1 = 1.00000" in out and "nf_shares_db = 3.0103" in out
