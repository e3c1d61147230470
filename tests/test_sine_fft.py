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


# sine_known: pad 0.3 Vppd, output 0.6 Vppd in phase, HD2 -40 dBc, HD3 -46 dBc; output common mode
# 0.602 V rising 0.1 mV a period with 1 mV of ripple at twice the tone; FN - OUTP 0.25 V less 0.1 V
# at the tone, FP - OUTN 0.25 V plus 0.12 V
def test_known_sine():
    code, figures = run(CASES / "sine_known")
    assert code == 0
    assert figures["hd3_dbc"] == pytest.approx(-46.0, abs=0.05)
    assert figures["out_vppd"] == pytest.approx(0.6, rel=1e-3)
    assert figures["gain"] == pytest.approx(2.0, rel=1e-3)
    assert figures["ocm_mean_v"] == pytest.approx(0.602, abs=1e-5)
    assert figures["ocm_drift_mv"] == pytest.approx(0.7, abs=1e-3)
    assert figures["cascode_min_v"] == pytest.approx(0.13, abs=1e-4)


# sine_swapped: the outputs exchanged, so the two cascode columns are exchanged as well
def test_swapped_outputs_give_negative_gain():
    code, figures = run(CASES / "sine_swapped")
    assert code == 0
    assert figures["gain"] == pytest.approx(-2.0, rel=1e-3)
    assert figures["hd3_dbc"] == pytest.approx(-46.0, abs=0.05)
    assert figures["cascode_min_v"] == pytest.approx(0.13, abs=1e-4)
    assert figures["ocm_drift_mv"] == pytest.approx(0.7, abs=1e-3)


def test_garbled_file_fails():
    code, figures = run(CASES / "sine_garbled")
    assert code != 0
    assert not figures


def test_missing_column_fails():
    code, figures = run(CASES / "sine_missing_column")
    assert code != 0
    assert not figures


def test_nan_sample_fails():
    code, figures = run(CASES / "sine_nan")
    assert code != 0
    assert not figures


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert not figures


def test_record_that_is_not_coherent_fails():
    record = sine_fft.load(CASES / "sine_known" / "sine.txt")
    time, pad, out = record["time"], record["pad"], record["out"]
    with pytest.raises(ValueError):
        sine_fft.analyse(time[:400], pad[:400], out[:400])


def test_phase_shift_reduces_projected_gain():
    record = sine_fft.load(CASES / "sine_known" / "sine.txt")
    time, pad, out = record["time"], record["pad"], record["out"]
    quarter = 512 // 8 // 4
    shifted = np.roll(out[:512], quarter)
    _, _, gain = sine_fft.analyse(time[:512], pad[:512], shifted)
    assert abs(gain) < 0.01


def test_falling_common_mode_gives_negative_drift():
    record = sine_fft.load(CASES / "sine_known" / "sine.txt")
    falling = 2 * 0.602 - record["ocm"]
    mean, drift, _ = sine_fft.operating_point(record["time"], falling, record["fn_outp"], record["fp_outn"])
    assert mean == pytest.approx(0.602, abs=1e-5)
    assert drift == pytest.approx(-0.7, abs=1e-3)


def test_least_cascode_voltage_in_either_column():
    record = sine_fft.load(CASES / "sine_known" / "sine.txt")
    time, ocm, low, high = record["time"], record["ocm"], record["fn_outp"] - 0.05, record["fp_outn"]
    assert sine_fft.operating_point(time, ocm, low, high)[2] == pytest.approx(0.10, abs=1e-4)
    assert sine_fft.operating_point(time, ocm, high, low)[2] == pytest.approx(0.10, abs=1e-4)


def test_drift_needs_two_whole_periods():
    record = sine_fft.load(CASES / "sine_known" / "sine.txt")
    one_period = 512 // 8 + 1
    with pytest.raises(ValueError):
        sine_fft.operating_point(*(record[name][:one_period] for name in ("time", "ocm", "fn_outp", "fp_outn")))


def test_signal_record_of_the_model(tmp_path):
    record = sine_fft.load(CASES / "sine_known" / "sine.txt")
    path = tmp_path / "model.txt"
    np.savetxt(path, np.column_stack([record[name] for name in sine_fft.SIGNAL]), header="time pad out", comments="")
    signal = sine_fft.load(path, sine_fft.SIGNAL)
    hd3, _, gain = sine_fft.analyse(signal["time"], signal["pad"], signal["out"])
    assert hd3 == pytest.approx(-46.0, abs=0.05)
    assert gain == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(ValueError):
        sine_fft.load(path)
    with pytest.raises(ValueError):
        sine_fft.load(CASES / "sine_known" / "sine.txt", sine_fft.SIGNAL)
