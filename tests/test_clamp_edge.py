import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK = ROOT / "benches" / "clamp_edge.sp"


# The print line only: a meas line carries its "at=" or "from=" after the value
def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


# The bench's deck after a stand-in clamp, as a sign-off run puts the cells before it
def run(tmp_path, cells):
    title, body = DECK.read_text().split("\n", 1)
    deck = tmp_path / "run.sp"
    deck.write_text(f"{title}\n{(CASES / cells).read_text()}\n{body}")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60, cwd=tmp_path)
    return result.stdout + result.stderr


def test_resistor_known_answer(tmp_path):
    log = run(tmp_path, "clamp_edge_resistor.sp")
    assert printed(log, "edge_peak_v") == pytest.approx(1.3, abs=0.005)
    assert printed(log, "plateau_v") == pytest.approx(1.3, abs=0.005)
    # the gate reaches 1 V at 0.8 A, 8 ns into the edge
    assert printed(log, "gate_1v_ns") == pytest.approx(8.0, abs=0.05)


def test_peak_on_the_edge_above_the_plateau(tmp_path):
    log = run(tmp_path, "clamp_edge_inductor.sp")
    assert printed(log, "edge_peak_v") == pytest.approx(1.8, abs=0.01)
    assert printed(log, "plateau_v") == pytest.approx(1.3, abs=0.005)
    # 1.3 ohm x I + 0.5 V reaches 1.04 V at 0.415 A
    assert printed(log, "gate_1v_ns") == pytest.approx(4.15, abs=0.05)


def test_missing_clamp_prints_no_figure(tmp_path):
    log = run(tmp_path, "clamp_edge_missing.sp")
    with pytest.raises(AssertionError):
        printed(log, "edge_peak_v")


def test_garbled_log_fails():
    with pytest.raises(AssertionError):
        printed("edge_peak_v = 1.4\nedge_peak_v = 1.5\n", "edge_peak_v")
    with pytest.raises(ValueError):
        printed("edge_peak_v = 1.4x\n", "edge_peak_v")
