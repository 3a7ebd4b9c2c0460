# ==========================================================================
#  test_merge_fingers.py  Known answers of layout/merge_fingers.py
# ==========================================================================
import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
spec = importlib.util.spec_from_file_location("merge_fingers", ROOT / "layout" / "merge_fingers.py")
mf = importlib.util.module_from_spec(spec)
spec.loader.exec_module(mf)


def mos_lines(text):
    return [l for l in text.splitlines() if re.match(r"^X\S+ \S+ \S+ \S+ \S+ sg13_", l)]


def test_parallel_fingers_in_either_order_merge():
    text, n_in, n_out = mf.merge((CASES / "fingers.spice").read_text())
    assert (n_in, n_out) == (8, 4)
    lines = mos_lines(text)
    # X0, X1, X2 and X8: the same finger, drain and source in both orders
    assert lines[0] == ("X0 VDD g VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u "
                        "w=10u l=0.45u pre_layout=0 m=4")
    # X3 and X4: the end finger, its wide diffusion on VDD in both
    assert lines[1].startswith("X3 VDD g VSS VSS sg13_hv_nmos ad=1.9p pd=10.38u as=3.4p ps=20.68u")
    assert lines[1].endswith(" m=2")
    # unlike width and unlike gate stay alone, with no m
    assert lines[2].startswith("X5 VDD g VSS VSS") and "w=8u" in lines[2] and "m=" not in lines[2]
    assert lines[3].startswith("X6 VDD h VSS VSS") and "m=" not in lines[3]
    # everything else as it was
    assert "X7 VDD VSS cap_cmim l=55u w=55u" in text and "C0 VDD g 1e-15" in text
    # total width kept: 4 + 2 + 1 + 1 fingers of the original 8
    total = sum(int(re.search(r"m=(\d+)", l).group(1)) if "m=" in l else 1 for l in lines)
    assert total == 8


def test_end_finger_not_merged_into_the_inner_ones_in_either_order():
    lines = (CASES / "fingers.spice").read_text().splitlines()
    a = [l for l in lines if l.startswith("X1 ")][0]
    b = [l for l in lines if l.startswith("X4 ")][0]
    for order in ((a, b), (b, a)):
        text, n_in, n_out = mf.merge(".subckt blk VDD VSS\n" + "\n".join(order) + "\n.ends\n")
        assert (n_in, n_out) == (2, 2)


@pytest.mark.parametrize("case, message", [
    ("garbled.spice", "is not name=value"),
    ("already_m.spice", "already has m="),
    ("empty.spice", "is empty"),
])
def test_garbled_input_fails(case, message):
    with pytest.raises(mf.MergeError, match=message):
        mf.merge((CASES / case).read_text(), case)


def test_missing_file_fails_with_a_clear_error(tmp_path, capsys):
    assert mf.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "can't be read" in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_no_subcircuit_fails():
    with pytest.raises(mf.MergeError, match="holds no .subckt"):
        mf.merge("X0 A g B B sg13_hv_nmos w=1u l=1u\n")


# --------------------------------------------------------------------------
#  Drawn devices: fingers back into the schematic's instances
# --------------------------------------------------------------------------
SCHEMATIC = {"blk.sp": (CASES / "blk.sp").read_text()}


def drawn_lines(text):
    return {l.split()[0]: l for l in text.splitlines() if "pre_layout=1" in l}


def sizes(line):
    return {k: mf._number(v, "test") for k, v in re.findall(r"(\w+)=(\S+)", line)
            if k in ("w", "l", "ng", "ad", "as", "pd", "ps")}


def test_drawn_keeps_width_fingers_and_areas():
    text, counts = mf.drawn((CASES / "drawn_fingers.spice").read_text(), SCHEMATIC)
    assert counts == {"blk": (7, 3, 1)}
    lines = drawn_lines(text)
    assert sorted(lines) == ["XM1a", "XM1b", "XM2"]
    # nets in the schematic's order, spelled as extracted; rfmode kept
    assert lines["XM1a"].startswith("XM1a x G A VSS sg13_lv_nmos w=6u l=0.18u ng=2 ")
    assert lines["XM2"].startswith("XM2 B G2 x VSS sg13_lv_nmos w=15u l=0.13u ng=3 ")
    assert all(l.endswith(" rfmode=0 pre_layout=1") for l in lines.values())
    # each instance's fingers summed, drain on the schematic's drain net:
    # XM1a = X0 + X1 (mirrored), XM1b = X2 + X3 (mirrored), XM2 = X4 + X5 + X6
    assert sizes(lines["XM1a"]) == pytest.approx({"w": 6e-6, "l": 0.18e-6, "ng": 2, "ad": 1.14e-12,
                                                  "as": 1.59e-12, "pd": 6.76e-6, "ps": 10.06e-6})
    assert sizes(lines["XM1b"]) == pytest.approx({"w": 6e-6, "l": 0.18e-6, "ng": 2, "ad": 1.19e-12,
                                                  "as": 1.59e-12, "pd": 6.88e-6, "ps": 10.06e-6})
    assert sizes(lines["XM2"]) == pytest.approx({"w": 15e-6, "l": 0.13e-6, "ng": 3, "ad": 2.85e-12,
                                                 "as": 3.6e-12, "pd": 16.14e-6, "ps": 21.44e-6})
    # total width and finger count as extracted: 4 x 3 um and 3 x 5 um
    assert sum(sizes(l)["w"] for k, l in lines.items() if k.startswith("XM1")) == pytest.approx(12e-6)
    assert sum(sizes(l)["ng"] for l in lines.values()) == 7
    # every finger gone; the dummy, the MIM and Magic's capacitors kept
    assert not re.search(r"^X[0-6] ", text, re.M)
    for kept in ("X7 VSS VSS VSS VSS sg13_lv_nmos", "X8 A B cap_cmim l=8u w=8u",
                 "Cw0 G VSS 1.5e-15", "Cw1 x VSS 2e-15"):
        assert kept in text


def test_drawn_of_m_count_fingers_gives_the_same_devices():
    # the clamp's m=count netlist merges into the same instances
    text = (CASES / "drawn_fingers.spice").read_text()
    once, _, _ = mf.merge(text.replace("X7 VSS VSS VSS VSS", "* X7"), "case")
    a, _ = mf.drawn(text, SCHEMATIC)
    b, counts = mf.drawn(once, SCHEMATIC)
    assert counts == {"blk": (7, 3, 0)}
    la, lb = drawn_lines(a), drawn_lines(b)
    for name in ("XM1a", "XM1b", "XM2"):
        assert sizes(lb[name])["ng"] == sizes(la[name])["ng"]
    for k in ("ad", "as", "pd", "ps"):
        assert sum(sizes(l)[k] for l in lb.values()) == pytest.approx(sum(sizes(l)[k] for l in la.values()))


def test_drawn_of_a_netlist_with_no_extracted_mos_fails():
    with pytest.raises(mf.MergeError, match="holds no extracted MOS"):
        mf.drawn((CASES / "no_mos.spice").read_text(), SCHEMATIC, "no_mos.spice")
    # a schematic netlist: its MOS are not signoff's fingers
    with pytest.raises(mf.MergeError, match="holds no extracted MOS"):
        mf.drawn((CASES / "blk.sp").read_text(), SCHEMATIC, "blk.sp")
    with pytest.raises(mf.MergeError, match="is empty"):
        mf.drawn((CASES / "empty.spice").read_text(), SCHEMATIC, "empty.spice")


def garbled(old, new):
    text = (CASES / "drawn_fingers.spice").read_text()
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("text, message", [
    # one of M1's four fingers missing
    (garbled("X3 A G x", "* X3 A G x"), r"3 fingers of X G A VSS .* do not divide into the "
                                        r"schematic's XM1a, XM1b \(4 fingers\)"),
    # M2 not drawn
    (garbled("X4 B G2", "* X4").replace("X5 x G2", "* X5").replace("X6 B G2", "* X6"),
     r"the schematic's XM2 .* has no fingers in the extracted blk"),
    # a finger of another width
    (garbled("w=3u l=0.18u pre_layout=0\nX1", "w=2.5u l=0.18u pre_layout=0\nX1"),
     r"finger X0 .* matches no device of the schematic's blk"),
    # a finger on a net the schematic's devices do not have
    (garbled("X2 x G A VSS", "X2 y G A VSS"), r"finger X2 .* matches no device"),
    (garbled("X5 x G2 B VSS sg13_lv_nmos ad=0.95p pd=5.38u ",
             "X5 x G2 B VSS sg13_lv_nmos pd=5.38u "), r"X5 has no ad="),
    (garbled("l=0.13u pre_layout=0\nX7", "l=0.13u\nX7"), r"X5 is a kit MOS without pre_layout=0"),
    (garbled("w=3u l=0.18u pre_layout=0\nX1", "w=3u l=0.18u pre_layout=0 oops\nX1"),
     r"'oops' is not name=value"),
    (garbled(".subckt blk", ".subckt other").replace(".ends blk", ".ends other"),
     r"other is extracted, but no schematic of it was given"),
    (garbled(".ends blk\n", ""), r"\.subckt blk has no \.ends"),
])
def test_drawn_garbled_input_fails(text, message):
    with pytest.raises(mf.MergeError, match=message):
        mf.drawn(text, SCHEMATIC, "case")


M_SCHEMATIC = {"dc.sp": ".subckt dc VDD VSS\nXM1 B VDD B VSS sg13_hv_nmos w=10u l=1u ng=1 m=3\n"
                         ".ends dc\n"}
M_FINGER = "X{n} B VDD B VSS sg13_hv_nmos ad=2p pd=10u as={a} ps=1u w=10u l=1u pre_layout=0\n"


def test_drawn_schematic_with_m_on_a_kit_mos():
    # three fingers into one instance of m=3: the areas per instance, a third
    # of the fingers' sum (ad 6p / 3, as (1p + 2p + 6p) / 3)
    text = ".subckt dc VDD VSS\n" + "".join(M_FINGER.format(n=n, a=a) for n, a in
                                              ((0, "1p"), (1, "2p"), (2, "6p"))) + ".ends dc\n"
    out, counts = mf.drawn(text, M_SCHEMATIC, "case")
    line = [l for l in out.splitlines() if l.startswith("XM1 ")]
    assert len(line) == 1 and line[0].endswith("pre_layout=1 m=3")
    words = dict(w.split("=") for w in line[0].split()[6:])
    assert words["ng"] == "1" and float(words["ad"]) == pytest.approx(2e-12)
    assert float(words["as"]) == pytest.approx(3e-12)
    assert counts == {"dc": (3, 1, 0)}


def test_drawn_schematic_with_m_against_other_fingers_fails():
    text = ".subckt dc VDD VSS\n" + "".join(M_FINGER.format(n=n, a="1p") for n in (0, 1)) + ".ends dc\n"
    with pytest.raises(mf.MergeError, match="do not divide into the schematic's XM1"):
        mf.drawn(text, M_SCHEMATIC, "case")
    bad = {"dc.sp": M_SCHEMATIC["dc.sp"].replace("m=3", "m=1.5")}
    with pytest.raises(mf.MergeError, match="m=1.5, not a whole count"):
        mf.drawn(text, bad, "case")


def test_drawn_command_line(tmp_path, capsys):
    out = tmp_path / "out.spice"
    args = ["merge_fingers.py", "--drawn", str(CASES), str(CASES / "drawn_fingers.spice"), str(out)]
    assert mf.main(args) == 0
    assert "7 MOS fingers written as 3 instances" in capsys.readouterr().out
    text = out.read_text()
    assert text.startswith("* out.spice: generated by layout/merge_fingers.py from ")
    assert len(drawn_lines(text)) == 3
    # no schematic in the folder given: a clear error, nothing written
    out.unlink()
    args[2] = str(tmp_path)
    assert mf.main(args) == 1
    assert "no schematic of it was given" in capsys.readouterr().err
    assert not out.exists()
