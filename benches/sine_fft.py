#!/usr/bin/env python3
"""Third harmonic, swing, signed gain and operating point of the sine bench's coherent record."""
import math
import os
import sys

import numpy as np

F0 = 20e6
COLUMNS = ("time", "pad", "out", "ocm", "fn_outp", "fp_outn")

# the model's records hold the signal alone
SIGNAL = ("time", "pad", "out")


def load(path, columns=COLUMNS):
    """The record's columns by name."""
    with open(path) as stream:
        header = stream.readline().split()
    if tuple(header) != tuple(columns):
        raise ValueError(f"{path}: expected columns {' '.join(columns)}, found {' '.join(header) or 'none'}")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(columns) or data.shape[0] < 64:
        raise ValueError(f"{path}: expected {len(columns)} columns and at least 64 rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-numeric samples")
    return dict(zip(columns, data.T))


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


def operating_point(time, ocm, fn_outp, fp_outn, f0=F0):
    """Mean and drift of the output common mode, and the least voltage across the PMOS cascodes.

    The drift is the mean over the last period less the mean over the first, in mV, so that a
    rising common mode reads positive and the ripple at twice the tone cancels.
    """
    points, periods = coherent(time, f0)
    if periods < 2 or points % periods:
        raise ValueError(f"{points} points in {periods} periods give no drift")
    per_period = ocm[:points].reshape(periods, points // periods).mean(axis=1)
    mean = float(np.mean(ocm[:points]))
    drift_mv = float((per_period[-1] - per_period[0]) * 1e3)
    cascode_min = float(min(np.min(fn_outp[:points]), np.min(fp_outn[:points])))
    return mean, drift_mv, cascode_min


def figures(record):
    hd3, vppd, gain = analyse(record["time"], record["pad"], record["out"])
    mean, drift_mv, cascode_min = operating_point(record["time"], record["ocm"], record["fn_outp"],
                                                  record["fp_outn"])
    return {"hd3_dbc": hd3, "out_vppd": vppd, "gain": gain,
            "ocm_mean_v": mean, "ocm_drift_mv": drift_mv, "cascode_min_v": cascode_min}


FORMATS = {"hd3_dbc": ".3f", "out_vppd": ".5f", "gain": ".5f",
           "ocm_mean_v": ".5f", "ocm_drift_mv": ".4f", "cascode_min_v": ".4f"}


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        found = figures(load(os.path.join(folder, "sine.txt")))
        if bad := [name for name, value in found.items() if not math.isfinite(value)]:
            raise ValueError(f"{', '.join(bad)} not finite")
    except (OSError, ValueError) as error:
        print(f"sine_fft: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:{FORMATS[name]}}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
