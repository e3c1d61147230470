import math
import re
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"


def printed(log, name):
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE)
    assert len(found) == 1, f"{name} printed {len(found)} times"
    return float(found[0])


@pytest.fixture(scope="module")
def log():
    run = subprocess.run(["ngspice", "-b", str(CASES / "flat_node.sp")], capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stderr
    return run.stdout


def test_resistor_on_flattened_name_loads_the_inner_node(log):
    # a separate top-level node would leave the divider at 0.5 V
    assert printed(log, "v(x1.mid)") == pytest.approx(1 / 3, rel=1e-6)


def test_capacitor_on_flattened_name_couples_the_inner_node(log):
    omega = 2 * math.pi * 100e3
    series = 1e3 + 1 / (1j * omega * 1e-9)
    load = 1 / (1 / 1e3 + 1 / series)
    inner = 0.5 * load / (500 + load)
    expected = abs(inner * 1e3 / series)
    assert printed(log, "out_mag") == pytest.approx(expected, rel=1e-6)


def test_garbled_log_fails():
    with pytest.raises(AssertionError):
        printed("v(x1.mid) = 1\nv(x1.mid) = 2\n", "v(x1.mid)")
    with pytest.raises(ValueError):
        printed("out_mag = nan-ish\n", "out_mag")
