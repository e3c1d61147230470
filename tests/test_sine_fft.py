import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "sine_fft.py"
sys.path.insert(0, str(SCRIPT.parent))
import sine_fft  # noqa: E402


def run(folder):
    result = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


# sine_known: pad 0.3 Vppd, output 0.6 Vppd in phase, HD2 -40 dBc, HD3 -46 dBc
def test_known_sine():
    code, figures = run(CASES / "sine_known")
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-46.0, abs=0.05)
    assert figures["out_vppd"] == pytest.approx(0.6, rel=1e-3)
    assert figures["gain"] == pytest.approx(2.0, rel=1e-3)


def test_swapped_outputs_give_negative_gain():
    code, figures = run(CASES / "sine_swapped")
    assert code == 0
    assert figures["gain"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-46.0, abs=0.05)


def test_garbled_file_fails():
    code, figures = run(CASES / "sine_garbled")
    assert code != 0
    assert not figures


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_record_that_is_not_coherent_fails():
    time, pad, out = sine_fft.load(CASES / "sine_known" / "sine.txt")
    with pytest.raises(ValueError):
        sine_fft.analyse(time[:400], pad[:400], out[:400])


def test_phase_shift_reduces_projected_gain():
    time, pad, out = sine_fft.load(CASES / "sine_known" / "sine.txt")
    quarter = 512 // 8 // 4
    shifted = np.roll(out[:512], quarter)
    _, _, gain = sine_fft.analyse(time[:512], pad[:512], shifted)
    assert abs(gain) < 0.01
