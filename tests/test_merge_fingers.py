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
