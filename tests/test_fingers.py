import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import fingers  # noqa: E402


def core_lines(text):
    body = text.split(".subckt subin_core", 1)[1].split(".ends", 1)[0]
    return {line.split()[0]: line.split() for line in body.splitlines()[1:] if line.strip()}


def test_equal_fingers_merge():
    lines = core_lines(fingers.merge_cell((CASES / "tlp_path_core.sp").read_text(), "subin_core"))
    # X0 and X2 are the same finger on the same nodes (X2 written over two lines), X1 has drain and source swapped
    assert lines["X0"][-1] == "m=2" and "X2" not in lines
    assert lines["X1"][-1] == "pre_layout=0"
    # a device that already has m, an lv device and the passives stay as they are
    assert lines["X10"][-1] == "m=500" and lines["X17"][-1] == "ng=1" and lines["Cw0"] == ["Cw0", "PADP", "VSS", "1e-15"]
    # thirty elements, one of them merged into another
    assert len(lines) == 29


def test_merged_keeps_order_and_counts():
    elements = [
        ["X1", "a", "g", "b", "b", "sg13_hv_nmos", "w=20u", "l=0.45u"],
        ["X2", "b", "g", "a", "b", "sg13_hv_nmos", "w=20u", "l=0.45u"],
        ["X3", "a", "g", "b", "b", "sg13_hv_nmos", "l=0.45u", "w=20u"],
        ["X4", "a", "g", "b", "b", "sg13_hv_nmos", "w=10u", "l=0.45u"],
        ["X5", "a", "g", "b", "b", "sg13_lv_nmos", "w=20u", "l=0.13u"],
        ["X6", "a", "g", "b", "b", "sg13_lv_nmos", "w=20u", "l=0.13u"],
    ]
    assert fingers.merged(elements) == [
        "X1 a g b b sg13_hv_nmos w=20u l=0.45u m=2",
        "X2 b g a b sg13_hv_nmos w=20u l=0.45u",
        "X4 a g b b sg13_hv_nmos w=10u l=0.45u",
        "X5 a g b b sg13_lv_nmos w=20u l=0.13u",
        "X6 a g b b sg13_lv_nmos w=20u l=0.13u",
    ]


@pytest.mark.parametrize("text", [
    "* no cell\n.subckt other A B\nR1 A B 1\n.ends\n",
    ".subckt subin_core A B\nR1 A B 1\n.ends\n.subckt subin_core A B\n.ends\n",
    ".subckt subin_core A B\nR1 A B 1\n",
    ".subckt subin_core A B\nD1 A B dmodel\n.ends\n",
    ".subckt subin_core A B\nR1 A\n.ends\n",
    ".subckt subin_core A B\n.param x=1\n.ends\n",
])
def test_bad_netlists_fail(text):
    with pytest.raises(fingers.NetlistError):
        fingers.merge_cell(text, "subin_core")
