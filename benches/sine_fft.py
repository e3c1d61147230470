#!/usr/bin/env python3
"""Third harmonic, swing and signed gain of the sine bench's coherent record."""
import os
import sys

import numpy as np

F0 = 20e6


def load(path):
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != 3 or data.shape[0] < 64:
        raise ValueError(f"{path}: expected columns time, pad, out and at least 64 rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-numeric samples")
    return data[:, 0], data[:, 1], data[:, 2]


def coherent(time, f0=F0):
    """Number of points and periods of the record, without a repeated end point."""
    step = np.diff(time)
    if np.any(step <= 0) or np.ptp(step) > 1e-3 * step.mean():
        raise ValueError("time grid is not uniform")
    dt = step.mean()
    points = len(time)
    periods = (time[-1] - time[0]) * f0
    if abs(periods - round(periods)) < 1e-4:
        points -= 1
    periods = points * dt * f0
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-4:
        raise ValueError(f"record of {periods:.6f} periods is not coherent")
    return points, int(round(periods))


def analyse(time, pad, out, f0=F0):
    points, periods = coherent(time, f0)
    pad_spectrum = np.fft.rfft(pad[:points])
    out_spectrum = np.fft.rfft(out[:points])
    if 3 * periods >= len(out_spectrum):
        raise ValueError("record too coarse for the third harmonic")
    pad1 = pad_spectrum[periods]
    out1 = out_spectrum[periods]
    out3 = out_spectrum[3 * periods]
    if abs(pad1) == 0 or abs(out1) == 0:
        raise ValueError("no fundamental in the record")
    gain = float(np.real(out1 * np.conj(pad1)) / abs(pad1) ** 2)
    hd3 = float(20 * np.log10(abs(out3) / abs(out1)))
    vppd = float(4 * abs(out1) / points)
    return hd3, vppd, gain


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        hd3, vppd, gain = analyse(*load(os.path.join(folder, "sine.txt")))
    except (OSError, ValueError) as error:
        print(f"sine_fft: {error}", file=sys.stderr)
        return 1
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"out_vppd = {vppd:.5f}")
    print(f"gain = {gain:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
