import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
from model import ModelError  # noqa: E402

# the model bench's own grid: 40 points a decade from 10 MHz to 2 GHz
FREQ = np.logspace(7, np.log10(2e9), 93)


def one_pole(gain, pole_hz, freq=FREQ):
    return gain / (1 + 1j * freq / pole_hz)


# measurements

def test_one_pole_bandwidth():
    assert model.bandwidth(FREQ, one_pole(2.0, 300e6)) == pytest.approx(300e6, rel=0.01)
    assert model.bandwidth(FREQ, one_pole(2.0, 150e6)) == pytest.approx(150e6, rel=0.01)


def test_bandwidth_needs_a_crossing():
    with pytest.raises(ModelError):
        model.bandwidth(FREQ, one_pole(2.0, 5e9))
    with pytest.raises(ModelError):
        model.bandwidth(FREQ[::-1], one_pole(2.0, 300e6, FREQ[::-1]))


def test_swapped_outputs_fail():
    response = one_pole(2.0, 300e6)
    assert model.signed_gain(response) == pytest.approx(2.0, rel=1e-3)
    assert model.signed_gain(-response) == pytest.approx(-2.0, rel=1e-3)
    assert model.positive_gain(response, "model's") == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(ModelError):
        model.positive_gain(-response, "model's")


def test_error_is_relative_and_unsigned():
    assert model.error_pct(330e6, 300e6) == pytest.approx(10.0)
    assert model.error_pct(270e6, 300e6) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        model.error_pct(300e6, 0.0)


# fits

def test_lag_fit():
    gain, tau = model.fit_lag(FREQ, one_pole(6e-3, 1.3e9))
    assert gain == pytest.approx(6e-3, rel=1e-3)
    assert tau == pytest.approx(1 / (2 * np.pi * 1.3e9), rel=1e-3)


def test_admittance_fit():
    conductance, capacitance = model.fit_admittance(FREQ, 2.5e-4 + 2j * np.pi * FREQ * 27e-15)
    assert conductance == pytest.approx(2.5e-4)
    assert capacitance == pytest.approx(27e-15, rel=1e-6)


def clip_sweep(high_p, low_p, high_n, low_n, knee=6.0):
    pad = np.linspace(-0.9, 0.9, 91)
    outp = model.soft_clip(0.6 + 1.0 * pad, 0.6, high_p, low_p, knee)
    outn = model.soft_clip(0.6 - 1.0 * pad, 0.6, high_n, low_n, knee)
    return pad, outp, outn


def test_clip_fit_recovers_levels_and_knee():
    high, low, knee = model.fit_clip(*clip_sweep(1.1, 0.1, 1.1, 0.1))
    assert high == pytest.approx(1.1, abs=0.01)
    assert low == pytest.approx(0.1, abs=0.01)
    assert knee == pytest.approx(6.0, abs=0.5)


def test_clip_levels_take_the_worse_output_in_both_orders():
    assert model.worst_high(0.9, 1.0) == model.worst_high(1.0, 0.9) == 0.9
    assert model.worst_low(0.1, 0.2) == model.worst_low(0.2, 0.1) == 0.2
    first = model.fit_clip(*clip_sweep(1.0, 0.1, 1.1, 0.2))
    second = model.fit_clip(*clip_sweep(1.1, 0.2, 1.0, 0.1))
    for levels in (first, second):
        assert levels[0] < 1.02
        assert levels[1] > 0.18


def test_clip_fit_refuses_swapped_outputs():
    pad, outp, outn = clip_sweep(1.1, 0.1, 1.1, 0.1)
    with pytest.raises(ModelError):
        model.fit_clip(pad, outn, outp)


# files

def test_table_reads_back():
    table = model.read_table(CASES / "model_table.txt", ["ysl_re", "ysl_im"])
    assert table["scale"].tolist() == [1e7, 2e7, 4e7]
    assert table["ysl_im"].tolist() == [5e-9, 1e-8, 2e-8]
    freq, values = model.read_complex(CASES / "model_table.txt", ["ysl"])
    assert values["ysl"][1] == -2.5e-4 + 1e-8j


def test_table_refuses_bad_input(tmp_path):
    with pytest.raises(ModelError):
        model.read_table(CASES / "model_table_garbled.txt", ["ysl_re", "ysl_im"])
    with pytest.raises(ModelError):
        model.read_table(CASES / "model_table.txt", ["yss_re", "yss_im"])
    with pytest.raises(ModelError):
        model.read_table(tmp_path / "absent.txt", ["ysl_re", "ysl_im"])


def test_tones_read_back():
    response = model.read_tones(CASES / "model_tones.txt", np.array([1e7, 2e7]))
    assert response.tolist() == [2.0 - 0.01j, 1.99 - 0.02j]


def test_tones_refuse_bad_input(tmp_path):
    with pytest.raises(ModelError):
        model.read_tones(CASES / "model_tones_garbled.txt", np.array([1e7, 2e7]))
    with pytest.raises(ModelError):
        model.read_tones(CASES / "model_tones.txt", np.array([1e7, 2e7, 4e7]))
    with pytest.raises(ModelError):
        model.read_tones(tmp_path / "absent.txt", np.array([1e7, 2e7]))


def test_printed_figure():
    assert model.read_printed("ocm_v = 6.0157e-01\n", "ocm_v") == pytest.approx(0.60157)
    with pytest.raises(ModelError):
        model.read_printed("ocm_v = nan-ish\n", "ocm_v")
    with pytest.raises(ModelError):
        model.read_printed("ocm_v = nan\n", "ocm_v")
    with pytest.raises(ModelError):
        model.read_printed("vocm_v = 0.6\n", "ocm_v")


def test_ac_run_writes_the_columns_that_read_complex_reads():
    lines = model.ac_run(["VAP", "VAN"], "out.txt", yout="i(VAN) - i(VAP)").split("\n")
    assert lines[:3] == ["alter VAP acmag=0.5", "alter VAN acmag=0.5", "alter VAN acphase=180"]
    assert "wrdata out.txt yout_re yout_im" in lines
    assert lines[-2:] == ["alter VAP acmag=0", "alter VAN acmag=0"]
    single = model.ac_run(["VD"], "one.txt", grid="dec 20 100k 1g", cm="v(A)")
    assert single.startswith("alter VD acmag=1\nac dec 20 100k 1g\n")


# the model's own tone runs

def test_tones_take_the_named_parameters(tmp_path):
    low = np.array([1e7])
    shipped = model.tone_response(model.DEFAULTS, low, tmp_path / "defaults")
    doubled = model.tone_response(CASES / "model_params_double_rfb", low, tmp_path / "doubled")
    assert model.positive_gain(shipped, "model's") == pytest.approx(2.0, rel=0.03)
    assert model.positive_gain(doubled, "model's") == pytest.approx(4.0, rel=0.05)


def test_tones_refuse_a_missing_or_garbled_parameter_file(tmp_path):
    with pytest.raises(ModelError):
        model.tone_response(tmp_path / "absent", np.array([1e7]), tmp_path / "run")
    with pytest.raises(ModelError):
        model.tone_response(CASES / "model_params_garbled", np.array([1e7]), tmp_path / "garbled")
