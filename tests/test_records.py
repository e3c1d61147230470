import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import records  # noqa: E402


def sine_record(points=2000, periods=8, hd3_dbc=-46.0, hd5_dbc=-60.0):
    time = np.arange(points) / points * periods / records.FREQUENCY
    phase = 2 * np.pi * records.FREQUENCY * time
    out = 0.3 * (np.sin(phase) + 10 ** (hd3_dbc / 20) * np.sin(3 * phase) + 10 ** (hd5_dbc / 20) * np.sin(5 * phase))
    return time, out


def test_harmonics_known_answer():
    time, out = sine_record()
    levels, spurious, vppd = records.harmonics(time, out)
    assert levels[3] == pytest.approx(-46.0, abs=0.01)
    assert levels[5] == pytest.approx(-60.0, abs=0.01)
    assert levels[2] < -200
    assert spurious < -200
    assert vppd == pytest.approx(0.6, rel=1e-6)


def test_harmonics_refuse_a_coarse_record():
    time, out = sine_record(points=64)
    with pytest.raises(records.RecordError):
        records.harmonics(time, out)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.compile_bench(tmp_path / "nowhere", tmp_path / "work")
