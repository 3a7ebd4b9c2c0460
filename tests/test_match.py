# ==========================================================================
#  test_match.py  Known answers of the match sizing and nfpen
# ==========================================================================

import importlib.util
import math
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases")


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    mod = importlib.util.module_from_spec(spec)
    sys.modules[name] = mod      # nfpen's own 'import match' finds this one
    spec.loader.exec_module(mod)
    return mod


match = _load("match", os.path.join(ROOT, "sizing", "match.py"))
nfpen = _load("nfpen", os.path.join(ROOT, "benches", "nfpen.py"))

F = 2.45e9


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


# --------------------------------------------------------------------------
#  The formula
# --------------------------------------------------------------------------

def test_cp_zero_returns_closed_form_exactly():
    for gm, cgs, ls in ((40e-3, 400e-15, 1e-9), (25e-3, 430e-15, 0.7e-9), (60e-3, 250e-15, 2.2e-9)):
        z = match.zi1_closed(gm, cgs, ls, F)
        assert match.re_zi1_prime(z, 0.0, F) == gm * ls / cgs


def test_one_step_in_cp_against_hand_answer():
    # gm = 40 mS, Cgs = 400 fF, Ls = 1 nH, f = 2.45 GHz, C_P = 200 fF.
    #   w = 1.53938e10 rad/s; R1 = gm*Ls/Cgs = 100.000 ohm
    #   X1 = w*Ls - 1/(w*Cgs) = 15.394 - 162.403 = -147.009 ohm
    #   M = R1^2 + X1^2 = 10000 + 21611.70 = 31611.70 ohm^2
    #   w*C_P*M = 3.07876e-3 * 31611.70 = 97.325 ohm
    #   X1 - w*C_P*M = -244.334 ohm; squared 59699.1
    #   Re{Zi1'} = 100 * 31611.70 / (10000 + 59699.1) = 45.355 ohm
    # A dropped w gives 100.0 ohm, C_P doubled 24.94 ohm, a sign slip on the
    # C_P term (X1 + w*C_P*M) 86.9 ohm.
    z = match.zi1_closed(40e-3, 400e-15, 1e-9, F)
    assert z.real == pytest.approx(100.0, rel=1e-12, abs=0)
    assert z.imag == pytest.approx(-147.009, abs=1e-3)
    assert match.re_zi1_prime(z, 200e-15, F) == pytest.approx(45.355, abs=0.002)
    # The same through the complex shunt, 1/(1/Zi1 + jwC_P).
    assert match.zi1_prime(z, 200e-15, F).real == pytest.approx(45.355, abs=0.002)


def test_zi1_with_cgd_from_stored_run_against_hand_answer():
    # cases/zi1_hand.log is ngspice's output of the Zi1 deck template
    # (sizing/zi1.sp with the twin sizing/sagrin_zi1.sp) at Ls = 1 nH, over
    # the hand cells of cases/hand_cells.sp and cases/hand_header.sp:
    # Cgs 400 fF, gm 40 mS, Cgd 50 fF to a drain at -1.5 x V(G1), lossless Ls.
    # Hand answer:
    #   core: Zc = 100 - j147.009 ohm, Yc = 1/Zc = (100 + j147.009)/31611.70
    #         = 3.16339e-3 + j4.65047e-3 S
    #   Miller: Y_M = jw*Cgd*(1 + 1.5) = j*1.53938e10*125e-15 = j1.92423e-3 S
    #   Y = 3.16339e-3 + j6.57470e-3 S (the 1 Gohm DC path adds 1e-9 S)
    #   |Y|^2 = 1.000703e-5 + 4.322667e-5 = 5.323370e-5
    #   Zi1 = conj(Y)/|Y|^2 = 59.425 - j123.506 ohm
    # Then through C_P = 120 fF: Zi1' = 1/(1/Zi1 + j*1.84726e-3)
    #   1/Zi1 = Y above; Y + j1.84726e-3 = 3.16339e-3 + j8.42196e-3 S
    #   |.|^2 = 1.000703e-5 + 7.092941e-5 = 8.093644e-5
    #   Zi1' = 39.085 - j104.057 ohm
    # Without Cgd (the closed form) Zi1 would be 100 - j147.0: the run must
    # show the Miller shunt, and a swapped drive sign gives a negative R.
    got = match.read_figures(case("zi1_hand.log"), ("vg1_dc", "zi1_re", "zi1_im"), "zi1_hand")
    z = complex(got["zi1_re"], got["zi1_im"])
    assert z.real == pytest.approx(59.425, abs=0.002)
    assert z.imag == pytest.approx(-123.506, abs=0.002)
    assert match.re_zi1_prime(z, 120e-15, F) == pytest.approx(39.085, abs=0.002)
    zp = match.zi1_prime(z, 120e-15, F)
    assert zp.imag == pytest.approx(-104.057, abs=0.002)


def test_lg_cancels_the_remaining_reactance():
    # Im{Zi1'} = -104.057 ohm, C_DCB = 10 pF: 1/(w*C_DCB) = 6.4961 ohm,
    # L_G = (6.4961 + 104.057)/w = 7.1816 nH. A swapped sign on Im{Zi1'}
    # gives a negative L_G; leaving out C_DCB gives 6.760 nH.
    lg = match.lg_for(complex(39.085, -104.057), F)
    assert lg == pytest.approx(7.1816e-9, abs=0.0005e-9)
    with pytest.raises(match.SizingError, match="no positive L_G"):
        match.lg_for(complex(50, 20), F)


def test_esd_run_gives_c_esd_from_hand_cells(tmp_path):
    # sagrin_esd of cases/hand_cells.sp is 60 fF alone: the deck's Im(Y)/w
    # must print 60 fF. A dropped 2*pi reads 377 fF, a sign slip -60 fF.
    runner = match.ngspice_runner(str(tmp_path))
    amp = match.Amplifier(runner, f".include {os.path.join(CASES, 'hand_header.sp')}",
                          [os.path.join(CASES, "hand_cells.sp")], F, 1.5e-9)
    assert amp.c_esd(0.6) == pytest.approx(60e-15, rel=1e-9, abs=0)


def test_top_run_prints_what_the_top_holds(tmp_path):
    # A hand top with a 33 fF route load and Ld 2.2 nH, at tt (cap_cpara 1);
    # the pad capacitance is the header's 100 fF.
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "sagrin.sp").write_text(
        ".param sagrin_ld = 2.2n\n"
        ".subckt sagrin RFIN RFOUT IREF VDD VSS\n"
        "XCwin RFIN VSS cparasitic c=33f\n"
        "R1 RFIN VSS 1k\n"
        ".ends sagrin\n")
    runner = match.ngspice_runner(str(tmp_path / "run"))
    got = match.top_values(runner, match.TT_HEADER.rstrip(), cells_dir=str(cells))
    assert got["c_pad"] == pytest.approx(100e-15, rel=1e-9, abs=0)
    assert got["c_route"] == pytest.approx(33e-15, rel=1e-9, abs=0)
    assert got["l_d"] == pytest.approx(2.2e-9, rel=1e-9, abs=0)


# --------------------------------------------------------------------------
#  The Ls solver
# --------------------------------------------------------------------------

def closed_re(gm, cgs, cp):
    return lambda ls: match.re_zi1_prime(match.zi1_closed(gm, cgs, ls, F), cp, F)


def test_solver_recovers_closed_form_root():
    # C_P = 0: Re{Zi1'} = gm*Ls/Cgs = 50 ohm at Ls = 50*400f/40m = 0.5 nH.
    sol = match.solve_ls(closed_re(40e-3, 400e-15, 0.0))
    assert abs(sol.re - 50) <= 0.5
    assert sol.ls == pytest.approx(0.5e-9, abs=0.005e-9)   # 0.5 ohm is 5 pH of Ls
    assert sol.rule == "smaller root"


def test_solver_takes_smaller_root_with_shunt():
    # gm 40 mS, Cgs 400 fF, C_P 150 fF: the two roots, found by a fine
    # bisection here, lie near 0.77 and 7 nH; the solver must return the
    # smaller one.
    f = closed_re(40e-3, 400e-15, 150e-15)

    def bisect(lo, hi, rising):
        for _ in range(80):
            mid = (lo + hi) / 2
            if (f(mid) < 50) == rising:
                lo = mid
            else:
                hi = mid
        return lo
    small = bisect(0.1e-9, 3e-9, True)
    large = bisect(3e-9, 20e-9, False)
    assert small < large
    sol = match.solve_ls(f)
    assert abs(sol.re - 50) <= 0.5
    assert sol.ls == pytest.approx(small, rel=0.01, abs=0)


def test_solver_both_orders_picks_smaller_root():
    # A curve with a ceiling of 60 ohm at 2 nH and roots at exactly 1 and
    # 3 nH: started below both, between them, or with the starts swapped,
    # the smaller root (1 nH) is returned, never 3 nH.
    f = lambda ls: 60 - 10 * ((ls - 2e-9) / 1e-9) ** 2
    for start in ((0.4e-9, 0.8e-9), (0.8e-9, 0.4e-9), (1.5e-9, 2.5e-9), (2.5e-9, 1.5e-9)):
        sol = match.solve_ls(f, start=start)
        assert abs(sol.re - 50) <= 0.5, start
        assert sol.ls == pytest.approx(1e-9, abs=0.03e-9), start


def test_solver_takes_the_peak_when_ceiling_is_within_tolerance():
    # Ceiling 50.3 ohm at 2 nH: root and peak can't be told apart at 0.5 ohm.
    f = lambda ls: 50.3 - 10 * ((ls - 2e-9) / 1e-9) ** 2
    sol = match.solve_ls(f)
    assert abs(sol.re - 50) <= 0.5
    assert sol.ls == pytest.approx(2e-9, abs=0.25e-9)


def test_solver_ceiling_below_target_fails_naming_it():
    # gm 40 mS, Cgs 400 fF, C_P 400 fF: the ceiling is near 36 ohm.
    f = closed_re(40e-3, 400e-15, 400e-15)
    top = max(f(x * 1e-11) for x in range(1, 1000))
    with pytest.raises(match.SizingError) as e:
        match.solve_ls(f)
    msg = str(e.value)
    assert "ceiling" in msg and "\n" not in msg
    ceiling = float(re.search(r"ceiling of ([\d.]+) ohm", msg).group(1))
    assert ceiling == pytest.approx(top, abs=0.15)
    assert top < 49.5


def test_solver_refuses_a_non_number():
    with pytest.raises(match.SizingError, match="not a number"):
        match.solve_ls(lambda ls: float("nan"))


# --------------------------------------------------------------------------
#  Garbled inputs
# --------------------------------------------------------------------------

def test_read_figures_empty_and_missing():
    with pytest.raises(match.SizingError, match="no simulation output"):
        match.read_figures(case("empty.log"), ("zi1_re",), "empty")
    with pytest.raises(match.SizingError, match="no zi1_re"):
        match.read_figures("No. of Data Rows : 1\nvg1_dc = 0.6\n", ("vg1_dc", "zi1_re"), "short")


def test_read_figures_non_number_and_failed_run():
    with pytest.raises(match.SizingError, match="zi1_re is not a number"):
        match.read_figures(case("zi1_garbled.log"), ("vg1_dc", "zi1_re", "zi1_im"), "garbled")
    with pytest.raises(match.SizingError, match="simulation failed"):
        match.read_figures(case("zi1_failed.log"), ("zi1_re",), "failed")


def test_top_run_garbled_or_missing_value():
    fake = "c_pad = 1e-13\nc_route = 2e-14\nl_d = 1.7e-9\n"
    runner = lambda name, deck: fake.replace("c_pad = 1e-13", "c_pad = 1x0f")
    with pytest.raises(match.SizingError, match="c_pad is not a number"):
        match.top_values(runner, "")
    runner = lambda name, deck: fake.replace("c_route = 2e-14\n", "")
    with pytest.raises(match.SizingError, match="no c_route"):
        match.top_values(runner, "")
    runner = lambda name, deck: fake.replace("c_pad = 1e-13", "c_pad = -1e-13")
    with pytest.raises(match.SizingError, match="c_pad must be a non-negative"):
        match.top_values(runner, "")


def test_spice_numbers():
    assert match.spice_number("20f") == pytest.approx(20e-15, rel=1e-12, abs=0)
    assert match.spice_number("1.4n") == pytest.approx(1.4e-9, rel=1e-12, abs=0)
    assert match.spice_number("1meg") == pytest.approx(1e6)
    assert match.spice_number("2.45e9") == pytest.approx(2.45e9)
    for bad in ("abc", "1.2.3", "", "1x0f"):
        with pytest.raises(match.SizingError):
            match.spice_number(bad)


def test_frequency_must_be_positive():
    for f in (0, -2.45e9, float("nan")):
        with pytest.raises(match.SizingError, match="frequency"):
            match.re_zi1_prime(complex(100, -150), 100e-15, f)


def test_twin_check_finds_a_changed_top():
    top = case("top_no_route.sp")
    twin = ".subckt sagrin_zi1 RFIN RFOUT IREF VDD VSS ls=1n\n" \
           "Xcore RFIN S1 G2 D2 VDD VSS sagrin_core\n.ends sagrin_zi1\n"
    match.check_twin(top, twin, "sagrin_zi1", {"xesd"}, "ls", "twin")
    with pytest.raises(match.SizingError, match="missing 'Xcore"):
        match.check_twin(top, twin.replace("D2 VDD", "D3 VDD"), "sagrin_zi1", {"xesd"}, "ls", "twin")


# --------------------------------------------------------------------------
#  The whole script, no simulator
# --------------------------------------------------------------------------

GM, CGS, C_ESD = 40e-3, 400e-15, 60e-15


ROUTE = 20e-15


def fake_runner(zi1_log=None, esd_log=None, top_log=None, cgs=CGS, c_esd=C_ESD):
    """Stands in for ngspice: the closed-form amplifier and a 60 fF ESD"""
    def run(name, deck):
        if name == "top":
            if top_log is not None:
                return top_log
            return f"c_pad = 1e-13\nc_route = {ROUTE!r}\nl_d = 1.7e-9\n"
        if name == "esd_cap":
            if esd_log is not None:
                return esd_log
            return f"c_esd = {c_esd!r}\n"
        if zi1_log is not None:
            return zi1_log
        ls = float(re.search(r"sagrin_zi1 ls=(\S+)", deck).group(1))
        z = match.zi1_closed(GM, cgs, ls, F)
        return f"vg1_dc = 0.6\nzi1_re = {z.real!r}\nzi1_im = {z.imag!r}\n"
    return run


def sizing(tmp_path, **kw):
    out = tmp_path / "match.params"
    args = dict(header=os.path.join(CASES, "hand_header.sp"), runners={"schematic": fake_runner()})
    args.update(kw)
    return out, match.run_sizing(str(out), str(tmp_path / "run"), **args)


def test_run_sizing_writes_both_variants(tmp_path):
    out, res = sizing(tmp_path)
    text = out.read_text()
    route = ROUTE
    # No-ESD reference: C_P = 100 fF pad + route; product: + 60 fF.
    assert res["noesd"]["cp"] == pytest.approx(100e-15 + route, rel=1e-9, abs=0)
    assert res["esd"]["cp"] == pytest.approx(160e-15 + route, rel=1e-9, abs=0)
    assert res["netlists"][0]["c_esd"] == pytest.approx(60e-15, rel=1e-9, abs=0)
    for key in ("esd", "noesd"):
        v = res[key]
        z = match.zi1_closed(GM, CGS, v["ls"], F)
        assert abs(match.re_zi1_prime(z, v["cp"], F) - 50) <= 0.5
    assert res["esd"]["ls"] > res["noesd"]["ls"]      # the ESD asks for a larger Re{Zi1}
    assert "* Generated by `python3 sizing/match.py`" in text
    for name in ("ls_esd", "lg_esd", "ls_esd_sch", "lg_esd_sch", "ls_noesd", "lg_noesd"):
        assert re.search(rf"^\.param {name} = [\d.]+n$", text, re.MULTILINE)
    # no extracted netlist: the chip's match is the schematic's
    assert re.search(r"^\.param ls_esd = (\S+)$", text, re.M).group(1) == \
        re.search(r"^\.param ls_esd_sch = (\S+)$", text, re.M).group(1)
    assert not re.search(r"20\d\d-\d\d-\d\d", text)    # no date: reruns are stable
    out2, _ = sizing(tmp_path)                           # a rerun writes the same file
    assert out2.read_text() == text


# Drawn netlists: signoff's with a 90 fF ESD and Cgs 400 fF; with the kit's
# full capacitance finger by finger 130 fF and 440 fF; the drawn devices
# 100 fF and 410 fF. The chip is sized on the drawn devices.
EXT = dict(cgs=400e-15, c_esd=90e-15)
FULL = dict(cgs=440e-15, c_esd=130e-15)
DRAWN = dict(cgs=410e-15, c_esd=100e-15)


def drawn_runners(ext, tmp_path, calls=None, **over):
    """Fakes that check which netlist each deck includes"""
    def make(name, values, folder):
        fake = over.get(name) or fake_runner(**values)

        def run(run_name, deck):
            assert f".include {folder / 'sagrin_core.spice'}" in deck
            assert f".include {folder / 'sagrin_clamp.spice'}" in deck or \
                f".include {folder / 'merged' / 'sagrin_clamp.spice'}" in deck
            if calls is not None:
                calls.append((name, run_name))
            return fake(run_name, deck)
        return run
    return {"schematic": fake_runner(), "extracted": make("extracted", EXT, ext),
            "full": make("full", FULL, tmp_path / "run" / "full" / "netlists"),
            "drawn": make("drawn", DRAWN, tmp_path / "run" / "drawn" / "netlists")}


def closed_ls(cgs, c_p):
    """Ls alone on one closed-form netlist"""
    return match.solve_ls(lambda ls: match.re_zi1_prime(match.zi1_closed(GM, cgs, ls, F), c_p, F)).ls


def test_run_sizing_centred_on_the_drawn_devices(tmp_path):
    ext = extracted_folder(tmp_path)
    calls = []
    out, res = sizing(tmp_path, extracted=str(ext), runners=drawn_runners(ext, tmp_path, calls),
                      cells=str(tmp_path / "cells"))
    text = out.read_text()
    chip, c_rest = res["chip"], 100e-15 + ROUTE
    nets = {n["name"]: n for n in res["netlists"]}
    for name, values in (("extracted", EXT), ("full", FULL), ("drawn", DRAWN)):
        assert nets[name]["c_esd"] == pytest.approx(values["c_esd"], rel=1e-9, abs=0)
        assert (name, "esd_cap") in calls

    # The drawn devices' C_ESD (100 fF) and Zi1 alone
    assert chip["cp"] == pytest.approx(100e-15 + c_rest, rel=1e-9, abs=0)
    z = match.zi1_closed(GM, 410e-15, chip["ls"], F)
    assert chip["zi1"] == pytest.approx(z, rel=1e-9, abs=0)
    assert abs(match.re_zi1_prime(z, 100e-15 + c_rest, F) - 50) <= 0.5
    assert chip["ls"] == pytest.approx(closed_ls(410e-15, 100e-15 + c_rest), rel=1e-9)
    # between the low and high netlists' own matches, nearer the low one
    ls_ext, ls_full = closed_ls(400e-15, 90e-15 + c_rest), closed_ls(440e-15, 130e-15 + c_rest)
    assert ls_ext < chip["ls"] < (ls_ext + ls_full) / 2

    # S11 of the chip's match on each netlist, from the closed forms
    for name, cgs, c_esd in (("extracted", 400e-15, 90e-15), ("full", 440e-15, 130e-15),
                             ("drawn", 410e-15, 100e-15), ("schematic", CGS, C_ESD)):
        zp = match.zi1_prime(match.zi1_closed(GM, cgs, chip["ls"], F), c_esd + c_rest, F)
        assert chip["s11_db"][name] == pytest.approx(match.s11_lossless(zp, chip["lg"], F), abs=1e-4)
    assert list(chip["s11_db"]) == ["extracted", "full", "drawn", "schematic"]
    assert chip["s11_db"]["drawn"] < -30 < chip["s11_db"]["full"]
    assert chip["s11_db"]["drawn"] < chip["s11_db"]["extracted"] < chip["s11_db"]["full"]

    # The params file: the chip's match, the penalty's schematic pair
    ls = float(re.search(r"^\.param ls_esd = ([\d.]+)n$", text, re.M).group(1))
    ls_sch = float(re.search(r"^\.param ls_esd_sch = ([\d.]+)n$", text, re.M).group(1))
    assert ls == pytest.approx(chip["ls"] * 1e9, abs=1e-4)
    assert ls_sch == pytest.approx(res["esd"]["ls"] * 1e9, abs=1e-4)
    assert "sized on the drawn devices" in text
    assert re.search(r"S11 without coil loss, the chip's match: -[\d.]+ dB extracted, "
                     r"-[\d.]+ dB full, -[\d.]+ dB drawn, -[\d.]+ dB schematic", text)
    assert "pre_layout=1 restored on 4 MOS" in text
    assert ("fingers merged into the drawn devices at pre_layout=1 (bias 1 into 1, clamp 1 into 1, "
            "core 1 into 1, esd 1 into 1)") in text


def test_full_and_drawn_netlists_written(tmp_path):
    ext = extracted_folder(tmp_path)
    sizing(tmp_path, extracted=str(ext), runners=drawn_runners(ext, tmp_path),
           cells=str(tmp_path / "cells"))
    for cell in ("sagrin_esd", "sagrin_core", "sagrin_bias", "sagrin_clamp"):
        full = (tmp_path / "run" / "full" / "netlists" / f"{cell}.spice").read_text()
        assert "pre_layout=1" in full and "pre_layout=0" not in full
        drawn = (tmp_path / "run" / "drawn" / "netlists" / f"{cell}.spice").read_text()
        assert "XM0 a b c d sg13_lv_nmos w=3u l=0.18u ng=1 ad=5.7e-13" in drawn
        assert "pre_layout=0" in (ext / ("merged" if cell == "sagrin_clamp" else "")
                                  / f"{cell}.spice").read_text()


def test_extracted_netlist_without_pre_layout_0_fails(tmp_path):
    # a schematic copied into the extracted folder has nothing to restore
    ext = extracted_folder(tmp_path)
    (ext / "sagrin_core.spice").write_text(".subckt sagrin_core G1 S1\nR1 G1 S1 1k\n.ends\n")
    with pytest.raises(match.SizingError, match="sagrin_core.spice: .*no MOS at pre_layout=0"):
        sizing(tmp_path, extracted=str(ext), runners=drawn_runners(ext, tmp_path),
               cells=str(tmp_path / "cells"))
    assert not (tmp_path / "match.params").exists()


def test_extracted_netlist_unlike_the_schematic_fails(tmp_path):
    ext = extracted_folder(tmp_path)
    core = (tmp_path / "cells" / "sagrin_core.sp")
    core.write_text(core.read_text().replace("w=3u", "w=6u ng=2"))
    with pytest.raises(match.SizingError, match="sagrin_core.spice: .*do not divide into the "
                                                "schematic's XM0"):
        sizing(tmp_path, extracted=str(ext), runners=drawn_runners(ext, tmp_path),
               cells=str(tmp_path / "cells"))
    assert not (tmp_path / "match.params").exists()


def test_s11_lossless_known_answers():
    w = 2 * math.pi * F
    lg = 1 / (w * w * 10e-12)                            # L_G cancels C_DCB alone
    assert match.s11_lossless(complex(50, 0), lg, F) < -100      # matched: no reflection
    # 100 ohm real: |(100-50)/(100+50)| = 1/3, -9.542 dB; 25 ohm the same
    assert match.s11_lossless(complex(100, 0), lg, F) == pytest.approx(-9.5424, abs=1e-3)
    assert match.s11_lossless(complex(25, 0), lg, F) == pytest.approx(-9.5424, abs=1e-3)
    # +j50 left over: |j50/(100+j50)| = 0.4472, -6.99 dB
    assert match.s11_lossless(complex(50, 50), lg, F) == pytest.approx(-6.9897, abs=1e-3)


def extracted_folder(tmp_path):
    """One finger a cell, and its schematic"""
    ext, cells = tmp_path / "ext", tmp_path / "cells"
    (ext / "merged").mkdir(parents=True)
    cells.mkdir()
    mos = "X0 a b c d sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.18u pre_layout=0\n"
    for cell in ("sagrin_esd", "sagrin_core", "sagrin_bias", "sagrin_clamp"):
        folder = ext / "merged" if cell == "sagrin_clamp" else ext
        (folder / f"{cell}.spice").write_text(f".subckt {cell} a b c d\n{mos}.ends\n")
        (cells / f"{cell}.sp").write_text(f".subckt {cell} a b c d\n"
                                          f"XM0 a b c d sg13_lv_nmos w=3u l=0.18u\n.ends\n")
    return ext


def test_run_sizing_extracted_folder_missing_or_incomplete(tmp_path):
    with pytest.raises(match.SizingError, match="is not a folder"):
        sizing(tmp_path, extracted=str(tmp_path / "none"))
    ext = extracted_folder(tmp_path)
    (ext / "merged" / "sagrin_clamp.spice").unlink()
    with pytest.raises(match.SizingError, match="netlist of sagrin_clamp is missing"):
        sizing(tmp_path, extracted=str(ext))


@pytest.mark.parametrize("netlist", ["extracted", "full", "drawn"])
def test_run_sizing_failed_drawn_run(tmp_path, netlist):
    # a garbled drawn netlist stops ngspice, and the run says so
    ext = extracted_folder(tmp_path)
    failed = {netlist: lambda name, deck: case("zi1_failed.log")}
    with pytest.raises(match.SizingError, match="simulation failed"):
        sizing(tmp_path, extracted=str(ext), runners=drawn_runners(ext, tmp_path, **failed),
               cells=str(tmp_path / "cells"))
    assert not (tmp_path / "match.params").exists()


@pytest.mark.parametrize("kw, message", [
    (dict(runners={"schematic": fake_runner(zi1_log="")}), "no simulation output"),
    (dict(runners={"schematic": fake_runner(zi1_log=case("zi1_garbled.log"))}), "not a number"),
    (dict(runners={"schematic": fake_runner(esd_log=case("esd_negative.log"))}), "negative"),
    (dict(runners={"schematic": fake_runner(esd_log=case("empty.log"))}), "no simulation output"),
    (dict(f=0.0), "frequency"),
    (dict(runners={"schematic": fake_runner(top_log="c_pad = 1x0f\nc_route = 2e-14\nl_d = 1.7e-9\n")}), "not a number"),
    (dict(runners={"schematic": fake_runner(top_log=case("zi1_failed.log"))}), "simulation failed"),
    (dict(header=os.path.join(CASES, "none.sp")), "can't be read"),
])
def test_run_sizing_garbled_input_writes_nothing(tmp_path, kw, message):
    out = tmp_path / "match.params"
    with pytest.raises(match.SizingError, match=message):
        sizing(tmp_path, **kw)
    assert not out.exists()
    assert not [p for p in os.listdir(tmp_path) if p.startswith(".match.")]


def test_main_reports_one_line_and_keeps_old_file(tmp_path, capsys):
    out = tmp_path / "match.params"
    out.write_text("old\n")
    assert match.main(["--freq", "0", "--out", str(out), "--run-dir", str(tmp_path / "run")]) == 1
    err = capsys.readouterr().err.strip()
    assert err.startswith("match.py: error: frequency") and "\n" not in err
    assert out.read_text() == "old\n"


# --------------------------------------------------------------------------
#  nfpen's figures
# --------------------------------------------------------------------------

K_B = 1.380649e-23


def test_nf_known_answers():
    # Noise of the rest equal to the source's own at 290 K: F = 2, 3.0103 dB.
    # sqrt(4*k*290*50) = 8.94861e-10 V/sqrt(Hz). Reading the noise as a power
    # twice (or 10 vs 20 log) gives 4.77 or 6.02 dB; 300 K for T0 gives 2.96 dB.
    en = math.sqrt(4 * K_B * 290 * 50)
    assert en == pytest.approx(8.94861e-10, rel=1e-5, abs=0)
    assert nfpen.nf_db(en) == pytest.approx(3.0103, abs=0.0005)
    # Half the source's noise power: F = 1.5, 1.7609 dB.
    assert nfpen.nf_db(en / math.sqrt(2)) == pytest.approx(1.7609, abs=0.0005)
    for bad in (0.0, -1e-9, float("nan")):
        with pytest.raises(nfpen.BenchError):
            nfpen.nf_db(bad)


def test_s11_known_answers():
    # Zin = 100 ohm: V_port = 2/3 of the EMF, S11 = +1/3 (-9.542 dB);
    # Zin = 25 ohm: V_port = 1/3, S11 = -1/3. The sign tells them apart.
    assert nfpen.s11_from_port(2 / 3) == pytest.approx(1 / 3)
    assert nfpen.s11_from_port(1 / 3) == pytest.approx(-1 / 3)
    assert nfpen.s11_db(1 / 3) == pytest.approx(-9.5424, abs=0.0005)
    # Matched to 50 + j0 within 1 %: |S11| = 0.005, -46.0 dB.
    assert nfpen.s11_db(nfpen.s11_from_port(0.5025)) == pytest.approx(-46.02, abs=0.01)
    with pytest.raises(nfpen.BenchError):
        nfpen.s11_db(0)


def test_penalty_sign_both_orders():
    assert nfpen.penalty_db(2.4, 2.0) == pytest.approx(0.4)
    assert nfpen.penalty_db(2.0, 2.4) == pytest.approx(-0.4)


def test_nfpen_figures_from_stored_output():
    # cases/nfpen_known.log: S11 = 0.2 (-13.979 dB), Re{Zi1'} 48 ohm, and the
    # source's own noise as input noise (NF 3.0103 dB).
    got = nfpen.figures(case("nfpen_known.log"), "known")
    assert got["s11_db"] == pytest.approx(-13.979, abs=0.001)
    assert got["rezi1_ohm"] == pytest.approx(48.0)
    assert got["nf_db"] == pytest.approx(3.0103, abs=0.0005)
    with pytest.raises(match.SizingError, match="no s11_re"):
        nfpen.figures(case("zi1_hand.log"), "wrong")
    with pytest.raises(match.SizingError, match="no simulation output"):
        nfpen.figures(case("empty.log"), "empty")


def test_nfpen_needs_signoff_environment(tmp_path):
    with pytest.raises(nfpen.BenchError, match="SIGNOFF_HEADER is not set"):
        nfpen.run(env={})


def test_nfpen_needs_match_params(tmp_path):
    env = dict(SIGNOFF_HEADER=os.path.join(CASES, "hand_header.sp"),
               SIGNOFF_NETLIST=os.path.join(CASES, "hand_cells.sp"), SIGNOFF_DIR=str(tmp_path))
    with pytest.raises(match.SizingError, match="can't be read"):
        nfpen.run(env=env, match_params=str(tmp_path / "none.params"))
    bad = tmp_path / "bad.params"
    bad.write_text(".param ls_esd_sch = 1n\n.param lg_esd_sch = 7n\n.param ls_noesd = 0.8n\n")
    with pytest.raises(nfpen.BenchError, match="no .param lg_noesd"):
        nfpen.run(env=env, match_params=str(bad))
    old = tmp_path / "old.params"        # the chip's match alone is not the schematic's
    old.write_text(".param ls_esd = 1n\n.param lg_esd = 7n\n"
                   ".param ls_noesd = 0.8n\n.param lg_noesd = 8n\n")
    with pytest.raises(nfpen.BenchError, match="no .param ls_esd_sch"):
        nfpen.run(env=env, match_params=str(old))


def _nfpen_env(tmp_path):
    mp = tmp_path / "match.params"
    mp.write_text(".param ls_esd = 2.5n\n.param lg_esd = 9.6n\n"
                  ".param ls_esd_sch = 1.5n\n.param lg_esd_sch = 9.9n\n"
                  ".param ls_noesd = 0.75n\n.param lg_noesd = 10.3n\n")
    env = dict(SIGNOFF_HEADER=os.path.join(CASES, "hand_header.sp"),
               SIGNOFF_NETLIST=os.path.join(CASES, "hand_cells.sp"), SIGNOFF_DIR=str(tmp_path))
    return env, str(mp)


def _spectra(tmp_path, name, parts):
    """The noise run's densities as `print all` writes them: a generator for
    each (label, units of 4kT0R at the output), gain 1."""
    unit = math.sqrt(4 * K_B * 290 * 50)
    total = math.sqrt(sum(parts.values())) * unit
    lines = [f"inoise_spectrum = {total!r}", f"onoise_spectrum = {total!r}"]
    lines += [f"onoise_{label} = {math.sqrt(u) * unit!r}" for label, u in parts.items()]
    (tmp_path / f"{name}_spectra.txt").write_text("\n".join(lines) + "\n")


def test_nfpen_refuses_an_unmatched_reference(tmp_path, capsys):
    # Both variants read cases/nfpen_known.log: S11 -13.98 dB, above the
    # reference's -15 dB bound, so the bench prints its figures and fails.
    env, mp = _nfpen_env(tmp_path)
    log = case("nfpen_known.log")

    def runner(name, deck):
        _spectra(tmp_path, name, {"r.xdut.xlg.r1": 1.0})
        return log
    assert nfpen.main(env, runner, mp) == 1
    out, err = capsys.readouterr()
    assert "s11_noesd_db = -13.979" in out and "penalty_db = 0.0000" in out
    assert "not matched" in err


def test_nfpen_penalty_from_two_variants(tmp_path, capsys):
    # Product: input noise sqrt(2) x the source's (F = 3, 4.7712 dB); the
    # reference: equal to the source's (F = 2, 3.0103 dB); both S11 = 0.1
    # (-20 dB). Penalty = +1.7609 dB; the reference is matched, exit 0.
    env, mp = _nfpen_env(tmp_path)
    en = math.sqrt(4 * K_B * 290 * 50)
    logs = {"nfpen_esd": math.sqrt(2) * en, "nfpen_noesd": en}

    def runner(name, deck):
        assert ("sagrin_noesd" in deck.split("XDUT")[1].split("\n")[0]) == (name == "nfpen_noesd")
        # the product on the schematic match, not the chip's extracted one
        assert ".param ls_esd = 1.5e-09" in deck and ".param lg_esd = 9.9e-09" in deck
        assert "2.5e-09" not in deck
        assert f"print all > {name}_spectra.txt" in deck
        # shares: product M1 1.5 and L_G 0.5 units; reference M1 1.0
        _spectra(tmp_path, name, {"n.xdut.xcore.xm1_01.nsg13_lv_nmos": 0.75,
                                  "n.xdut.xcore.xm1_02.nsg13_lv_nmos": 0.75,
                                  "r.xdut.xlg.r1": 0.5} if name == "nfpen_esd"
                 else {"n.xdut.xcore.xm1_01.nsg13_lv_nmos": 1.0})
        return (f"s11_re = 0.1\ns11_im = 0.0\nzp_re = 50.0\nzp_im = -140.0\n"
                f"inoise_spectrum = {logs[name]!r}\n")
    assert nfpen.main(env, runner, mp) == 0
    out = capsys.readouterr().out
    assert "nf_esd_db = 4.7712" in out and "nf_noesd_db = 3.0103" in out
    assert "penalty_db = 1.7609" in out
    assert "s11_esd_db = -20.000" in out
    assert "share_esd_core_m1 = 1.50000" in out and "share_esd_lg = 0.50000" in out
    assert "share_noesd_core_m1 = 1.00000" in out
    assert "nf_shares_esd_db = 4.7712" in out and "nf_shares_noesd_db = 3.0103" in out


def test_nfpen_without_noise_densities_fails(tmp_path, capsys):
    env, mp = _nfpen_env(tmp_path)
    log = (f"s11_re = 0.1\ns11_im = 0.0\nzp_re = 50.0\nzp_im = -140.0\n"
           f"inoise_spectrum = {math.sqrt(4 * K_B * 290 * 50)!r}\n")
    assert nfpen.main(env, lambda name, deck: log, mp) == 1
    assert "densities can't be read" in capsys.readouterr().err


def test_nfpen_failed_simulation_exits_nonzero(tmp_path, capsys):
    env, mp = _nfpen_env(tmp_path)
    assert nfpen.main(env, lambda name, deck: case("zi1_failed.log"), mp) == 1
    assert "simulation failed" in capsys.readouterr().err
