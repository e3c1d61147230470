#!/usr/bin/env python3
"""Model bench: fits the real-number model to the transistors at one corner and compares bandwidths."""

import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fingers import NetlistError, merge_cell

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "subin.sv"
TONES_BENCH = ROOT / "model" / "subin_tones_tb.sv"
# An empty parameter macro: the model as shipped, at its own defaults, which
# are the fit at DEFAULTS_CORNER.
DEFAULTS = ROOT / "model" / "defaults"
DEFAULTS_CORNER = "tt"
INDUCTOR = ROOT / "spice" / "line_inductor.sp"
PAD = ROOT / "spice" / "bond_pad.sp"

# The leaves' wiring inside the core, as lumped loads to ground: the
# extracted core less its leaves, coupling included (tt, before the stability
# bench placed the couplings between their nets)
SUM_WIRING = "5f"
OUT_WIRING = "24f"
LOAD = "0.5p"

# KLU, which the sign-off's header selects, met singular matrices at PSP noise
# nodes in these decks (the swing sweep at ff_hot, the quarter-width pair's
# operating point at ff_cold), so the model's decks keep the sparse solver.
SPARSE = ".option sparse"

# Supply and bias of the leaf decks. The transconductance deck starts from the
# parameter deck's operating point, so both must bias the ota alike.
LEAF_BIAS = """VDD VDD 0 {vdd}
IB 0 IBIAS 50u
RIB 0 IBIAS 10Meg
VOC VOCM 0 0.6"""

# the ota with a booster on each PMOS cascode's gate, as in the core
OTA = """XOTA GP GN AP AN CMC IBIAS FP FN BGP BGN REF VDD 0 ota
XBP FP REF BGP IBIAS VDD 0 booster
XBN FN REF BGN IBIAS VDD 0 booster"""

# loop opened for AC only: DC through the inductors, AC ground through the capacitors
BIG_L = "1k"
BIG_C = "1"

# one AC grid for the transistors and the model's tones
AC_GRID = "dec 40 10meg 2g"
CM_GRID = "dec 20 100k 1g"
SWEEP = (-1.8, 1.8, 0.04)
GATE_SWEEP = (-0.4, 0.4, 0.005)
OUTPUT_SWEEP = (-0.5, 0.5, 0.01)
# the output conductance's cubic is fitted within the swing that the specification asks for
OUTPUT_FIT = 0.35
# fits of capacitance and lag use the band up to here
FIT_BAND = (10e6, 1e9)

LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|unknown subckt|could not find|no such vector|too (few|many) parameters|"
                        r"singular matrix|gmin stepping failed|source stepping failed")


class ModelError(Exception):
    pass


# decks

def ac_run(sources, file, grid=AC_GRID, **vectors):
    """Control lines of one AC run: the sources driven (a pair in antiphase, 1 V in all), then each
    named complex vector written as NAME_re and NAME_im, as read_complex reads them."""
    magnitude = 1 / len(sources)
    lines = [f"alter {source} acmag={magnitude:g}" for source in sources]
    lines += [f"alter {source} acphase=180" for source in sources[1:]]
    lines.append(f"ac {grid}")
    for name, expression in vectors.items():
        lines += [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})"]
    lines.append(f"wrdata {file} " + " ".join(f"{name}_{part}" for name in vectors for part in ("re", "im")))
    lines += [f"alter {source} acmag=0" for source in sources]
    return "\n".join(lines)


def parameter_deck(header, netlist):
    """ota and feedback network of the core, the loop opened in AC at both ends of the network."""
    return f"""* SUBIN model parameters: ota and feedback network at the closed loop's operating point
.include "{header}"
.include "{netlist}"
{SPARSE}

{LEAF_BIAS}

* line held at the source's common mode
VLP LINEP 0 dc 0.6 ac 0
VLN LINEN 0 dc 0.6 ac 0

* network: each port reaches AC ground through a probe source
XFB LINEP LINEN NSP NSN NOP NON 0 feedback
VSP NSP SPC dc 0 ac 0
VSN NSN SNC dc 0 ac 0
VOP NOP OPC dc 0 ac 0
VON NON ONC dc 0 ac 0
CSP SPC 0 {BIG_C}
CSN SNC 0 {BIG_C}
COP OPC 0 {BIG_C}
CON ONC 0 {BIG_C}

* ota with its boosters, common-mode loop and loads
{OTA}
XCMFB AP AN VOCM CMC IBIAS VDD 0 cmfb
XCWSP GP 0 cparasitic c={SUM_WIRING}
XCWSN GN 0 cparasitic c={SUM_WIRING}
XCWOP AP 0 cparasitic c={OUT_WIRING}
XCWON AN 0 cparasitic c={OUT_WIRING}
CLP AP 0 {LOAD}
CLN AN 0 {LOAD}
VGP GP GPC dc 0 ac 0
VGN GN GNC dc 0 ac 0
VAP AP APC dc 0 ac 0
VAN AN ANC dc 0 ac 0
CGP GPC 0 {BIG_C}
CGN GNC 0 {BIG_C}
CAP APC 0 {BIG_C}
CAN ANC 0 {BIG_C}

* DC feedback through the breaks
LBSP NSP GP {BIG_L}
LBSN NSN GN {BIG_L}
LBOP NOP AP {BIG_L}
LBON NON AN {BIG_L}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let sum_cm_v = (v(GP) + v(GN))/2
let ocm_v = (v(AP) + v(AN))/2
print sum_cm_v ocm_v

* ota: gate drive with the outputs shorted, then output drive with the gates shorted
{ac_run(["VGP", "VGN"], "ota_input.txt", gm="-(i(VAN) - i(VAP))", yin="i(VGN) - i(VGP)")}
{ac_run(["VAP", "VAN"], "ota_output.txt", yout="i(VAN) - i(VAP)")}

* network: line drive, output drive, summing-node drive
{ac_run(["VLP", "VLN"], "network_line.txt", ysl="i(VSN) - i(VSP)")}
{ac_run(["VOP", "VON"], "network_output.txt", yso="i(VSN) - i(VSP)", yoo="i(VON) - i(VOP)")}
{ac_run(["VSP", "VSN"], "network_sum.txt", yss="i(VSN) - i(VSP)")}
quit 0
.endc
.end
"""


def transconductance_deck(header, netlist, gate_cm, output_cm):
    """ota about the closed loop's operating point: short-circuit current against gate difference,
    then output current against output difference with the gates held."""
    return f"""* SUBIN model parameters: large-signal currents of the ota
.include "{header}"
.include "{netlist}"
{SPARSE}

{LEAF_BIAS}

{OTA}
XCMFB AP AN VOCM CMC IBIAS VDD 0 cmfb

* gates driven by VDG, outputs by VDO, each about its operating point
VGC GC 0 {gate_cm:.6f}
VDG DG 0 0
EGP GP GC DG 0 0.5
EGN GN GC DG 0 -0.5
VOUTC OC 0 {output_cm:.6f}
VDO DO 0 0
EAP APS OC DO 0 0.5
EAN ANS OC DO 0 -0.5
VAP AP APS 0
VAN AN ANS 0

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
dc VDG {" ".join(map(str, GATE_SWEEP))}
let gate_d = v(GP) - v(GN)
let out_i = -(i(VAN) - i(VAP))
wrdata transconductance.txt gate_d out_i
dc VDO {" ".join(map(str, OUTPUT_SWEEP))}
let out_d = v(AP) - v(AN)
let out_i = i(VAP) - i(VAN)
wrdata output_conductance.txt out_d out_i
quit 0
.endc
.end
"""


def closed_loop_deck(header, netlist):
    """The whole input as in subin, extracted core: response, common mode from VOCM, swing sweep."""
    low, high, step = SWEEP
    return f"""* SUBIN closed loop for the model: pads to outputs, VOCM to output common mode, swing sweep
.include "{header}"
.include "{netlist}"
{SPARSE}
.include "{INDUCTOR}"
.include "{PAD}"

XPADP PADP 0 bond_pad
XPADN PADN 0 bond_pad
XLP PADP LINEP line_inductor
XLN PADN LINEN line_inductor
XCORE PADP PADN LINEP LINEN OUTP OUTN VOCM IBIAS VDD 0 subin_core

VDD VDD 0 {{vdd}}
IB 0 IBIAS 50u
RIB 0 IBIAS 10Meg
VOC VOC 0 dc 0.6 ac 0
ROC VOC VOCM 1k

* 100 ohm differential source at 0.6 V common mode, driven by VD
VCM CM 0 0.6
VD VD 0 dc 0 ac 0
ESP SP CM VD 0 0.5
ESN SN CM VD 0 -0.5
RSP SP PADP 50
RSN SN PADN 50
CLP OUTP 0 {LOAD}
CLN OUTN 0 {LOAD}

.control
set wr_singlescale
set wr_vecnames
set numdgt=10
op
let ocm_v = (v(OUTP) + v(OUTN))/2
let vocm_v = v(VOCM)
print ocm_v vocm_v

{ac_run(["VD"], "closed_loop.txt", gain="v(OUTP, OUTN)/v(PADP, PADN)", line="v(LINEP, LINEN)",
        pad="v(PADP, PADN)", il="i(l.xlp.l1) - i(l.xln.l1)")}
{ac_run(["VOC"], "common_mode.txt", grid=CM_GRID, cm="(v(OUTP) + v(OUTN))/2/v(VOCM)")}

dc VD {low} {high} {step}
let pad_d = v(PADP) - v(PADN)
let outp_v = v(OUTP)
let outn_v = v(OUTN)
wrdata swing.txt pad_d outp_v outn_v
quit 0
.endc
.end
"""


# data

def read_table(path, columns):
    """Columns of a wrdata file with single scale and names: {name: values}, the scale first."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if names[1:] != list(columns):
        raise ModelError(f"{path}: columns {names} are not {['scale', *columns]}")
    try:
        table = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError:
        raise ModelError(f"{path}: garbled values") from None
    if table.ndim != 2 or table.shape[1] != len(names) or table.shape[0] < 3 or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: garbled values")
    return {name: table[:, index] for index, name in enumerate(["scale", *columns])}


def read_complex(path, names):
    """{name: complex values} from NAME_re and NAME_im columns, and the frequencies."""
    columns = [f"{name}_{part}" for name in names for part in ("re", "im")]
    table = read_table(path, columns)
    return table["scale"], {name: table[f"{name}_re"] + 1j * table[f"{name}_im"] for name in names}


def read_printed(text, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if len(found) != 1:
        raise ModelError(f"ngspice printed {name} {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        value = float("nan")
    if not np.isfinite(value):
        raise ModelError(f"ngspice printed {name} = {found[0]}")
    return value


# fits

def band(freq, low=FIT_BAND[0], high=FIT_BAND[1]):
    chosen = (freq >= low * 0.999) & (freq <= high * 1.001)
    if chosen.sum() < 3:
        raise ModelError(f"fewer than three points from {low:g} to {high:g} Hz")
    return chosen


def fit_admittance(freq, admittance):
    """Y = G + jwC: G at the lowest frequency, C by least squares on Im(Y) over the fit band."""
    chosen = band(freq)
    omega = 2 * np.pi * freq[chosen]
    return admittance[0].real, float(np.sum(omega * admittance[chosen].imag) / np.sum(omega ** 2))


def fit_lag(freq, response, low=FIT_BAND[0], high=2e9):
    """H = H0/(1 + jw tau): H0 at the lowest frequency, tau by least squares on Im(H0/H)."""
    zero = response[0].real
    if zero == 0:
        raise ModelError("zero response at the lowest frequency")
    chosen = band(freq, low, high)
    omega = 2 * np.pi * freq[chosen]
    return zero, float(np.sum(omega * (zero / response[chosen]).imag) / np.sum(omega ** 2))


def soft_clip(level, middle, high, low, knee):
    """The model's limit of one output about its common mode."""
    swing = level - middle
    room = np.where(swing >= 0, high - middle, middle - low)
    return middle + swing / (1 + (np.abs(swing) / room) ** knee) ** (1 / knee)


def fit_clip(pad, outp, outn):
    """Output levels and knee: the unclipped line through the centre of the sweep, clipped by
    the model's function. Each level is the one of the two outputs with less room."""
    if len(pad) < 9 or np.any(np.diff(pad) <= 0):
        raise ModelError("the swing sweep is not an increasing series of at least nine points")
    centre = int(np.argmin(np.abs(pad)))
    if centre < 2 or centre > len(pad) - 3:
        raise ModelError("the swing sweep does not straddle zero")
    span = slice(centre - 2, centre + 3)
    fits = []
    for out in (outp, outn):
        slope, middle = np.polyfit(pad[span], out[span], 1)
        fits.append((slope, middle, out.max(), out.min()))
    if fits[0][0] <= 0 or fits[1][0] >= 0:
        raise ModelError("the outputs do not move in opposite directions with OUTP rising")
    high = worst_high(fits[0][2], fits[1][2])
    low = worst_low(fits[0][3], fits[1][3])

    best = None
    for knee in np.arange(1.0, 30.01, 0.25):
        error = 0.0
        for (slope, middle, _, _), out in zip(fits, (outp, outn)):
            error += np.sum((soft_clip(middle + slope * pad, middle, high, low, knee) - out) ** 2)
        if best is None or error < best[0]:
            best = (error, knee)
    return high, low, float(best[1])


def fit_current_limit(gate, current, gm):
    """Current limit of the transconductor i = limit tanh(gm v / limit), by least squares over the
    part of the sweep below 70 % of the largest current, about its value at zero."""
    if len(gate) < 9 or np.any(np.diff(gate) <= 0):
        raise ModelError("the gate sweep is not an increasing series of at least nine points")
    current = current - np.interp(0.0, gate, current)
    if np.polyfit(gate[np.abs(gate) < 0.02], current[np.abs(gate) < 0.02], 1)[0] <= 0:
        raise ModelError("the ota's current falls as its gate difference rises")
    chosen = np.abs(current) <= 0.7 * np.abs(current).max()
    limits = np.abs(current).max() * np.logspace(-0.5, 1.5, 801)
    errors = [np.sum((limit * np.tanh(gm * gate[chosen] / limit) - current[chosen]) ** 2) for limit in limits]
    best = int(np.argmin(errors))
    if best in (0, len(limits) - 1):
        raise ModelError("the current limit lies at the edge of its search")
    return float(limits[best])


def fit_output_cubic(voltage, current, span=OUTPUT_FIT):
    """Output current against output difference as g1 v + g3 v^3 (the ota sinking it is positive)."""
    chosen = np.abs(voltage) <= span
    if chosen.sum() < 9 or np.any(np.diff(voltage) <= 0):
        raise ModelError("the output sweep has fewer than nine increasing points in its fit span")
    basis = np.column_stack([voltage[chosen], voltage[chosen] ** 3])
    centred = current[chosen] - np.interp(0.0, voltage, current)
    (linear, cubic), *_ = np.linalg.lstsq(basis, centred, rcond=None)
    if linear <= 0:
        raise ModelError("the ota's output conductance is not positive")
    return float(linear), float(cubic)


def worst_high(*levels):
    return min(levels)


def worst_low(*levels):
    return max(levels)


# measurements

def bandwidth(freq, response):
    """-3 dB frequency of |response| against its value at the lowest frequency, first falling
    crossing, interpolated linearly in dB against log frequency."""
    if len(freq) < 3 or np.any(np.diff(freq) <= 0):
        raise ModelError("the frequencies are not an increasing series")
    level = 20 * np.log10(np.abs(response))
    if not np.all(np.isfinite(level)):
        raise ModelError("the response has a zero or non-finite point")
    edge = level[0] - 3
    below = np.nonzero(level < edge)[0]
    if len(below) == 0:
        raise ModelError(f"the response stays within 3 dB up to {freq[-1]:g} Hz")
    index = below[0]
    share = (level[index - 1] - edge) / (level[index - 1] - level[index])
    return float(10 ** (np.log10(freq[index - 1]) + share * np.log10(freq[index] / freq[index - 1])))


def signed_gain(response):
    """Gain at the lowest frequency, with the sign of its in-phase part."""
    value = response[0]
    if abs(value.imag) > 0.2 * abs(value):
        raise ModelError(f"the low-frequency response is {np.degrees(np.angle(value)):.0f} degrees off the real axis")
    return float(np.sign(value.real) * abs(value))


def error_pct(model, transistors):
    if transistors <= 0:
        raise ModelError("no transistor bandwidth to compare with")
    return abs(model - transistors) / transistors * 100


# the parameters

def parameters(folder, closed_text):
    gate = read_table(folder / "transconductance.txt", ["gate_d", "out_i"])
    output = read_table(folder / "output_conductance.txt", ["out_d", "out_i"])
    freq, ota_in = read_complex(folder / "ota_input.txt", ["gm", "yin"])
    _, ota_out = read_complex(folder / "ota_output.txt", ["yout"])
    _, line_drive = read_complex(folder / "network_line.txt", ["ysl"])
    _, out_drive = read_complex(folder / "network_output.txt", ["yso", "yoo"])
    _, sum_drive = read_complex(folder / "network_sum.txt", ["yss"])
    loop_freq, loop = read_complex(folder / "closed_loop.txt", ["gain", "line", "pad", "il"])
    cm_freq, cm = read_complex(folder / "common_mode.txt", ["cm"])
    swing = read_table(folder / "swing.txt", ["pad_d", "outp_v", "outn_v"])

    gm, gm_tau = fit_lag(freq, ota_in["gm"])
    g_sum, c_input = fit_admittance(freq, ota_in["yin"])
    g_out, c_ota = fit_admittance(freq, ota_out["yout"])
    g_in, _ = fit_admittance(freq, -line_drive["ysl"])
    # Rf joins SUMP to OUTN, so the output drive reaches the summing node with its sign turned
    g_fb, c_fb = fit_admittance(freq, out_drive["yso"])
    _, c_out_network = fit_admittance(freq, out_drive["yoo"])
    _, c_sum_network = fit_admittance(freq, sum_drive["yss"])
    if min(gm, g_out, g_in, g_fb) <= 0:
        raise ModelError("a fitted transconductance or conductance is not positive")
    gm_limit = fit_current_limit(gate["gate_d"], gate["out_i"], gm)
    # the sweep's currents flow into the ota, so the ota sinks their negative
    _, g_out3 = fit_output_cubic(output["out_d"], -output["out_i"])

    # the inductor's impedance has the admittance's form, R + jwL
    line_r, line_l = fit_admittance(loop_freq, (loop["pad"] - loop["line"]) / loop["il"])
    line_g, line_c = fit_admittance(loop_freq, loop["il"] / loop["line"])
    # the common-mode loop is not a single pole, so the model's lag takes its -3 dB frequency
    cm_tau = 1 / (2 * np.pi * bandwidth(cm_freq, cm["cm"]))
    high, low, knee = fit_clip(swing["pad_d"], swing["outp_v"], swing["outn_v"])

    return {
        "line_l": line_l, "line_r": line_r, "line_g": line_g, "line_c": line_c,
        "r_in": 1 / g_in, "r_fb": 1 / g_fb, "c_fb": c_fb,
        "c_sum": c_input + c_sum_network - c_fb, "g_sum": g_sum,
        "gm": gm, "gm_limit": gm_limit, "gm_tau": gm_tau,
        "r_out": 1 / g_out, "g_out3": g_out3, "c_out": c_ota + c_out_network - c_fb,
        "out_high": high, "out_low": low, "knee": knee,
        "cm_offset": read_printed(closed_text, "ocm_v") - read_printed(closed_text, "vocm_v"),
        "cm_tau": cm_tau,
    }, loop_freq, loop["gain"]


def svh(values, corner):
    pairs = ", ".join(f".{name}({value:.6e})" for name, value in values.items())
    return f"// Written by benches/model.py from the transistors at corner {corner}\n`define SUBIN_PARAMS {pairs}\n"


# runs

def run(command, folder, log):
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT, check=False)
    text = (folder / log).read_text(errors="replace")
    if done.returncode or (error := LOG_ERRORS.search(text)):
        cause = error[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise ModelError(f"{' '.join(map(str, command))} failed ({cause}); see {folder / log}")
    return text


def spice(name, text, folder):
    (folder / f"{name}.sp").write_text(text)
    output = run(["ngspice", "-b", f"{name}.sp"], folder, f"{name}.log")
    if (wanted := os.environ.get("SIGNOFF_TEMP")) and \
            {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", output)} != {float(wanted)}:
        raise ModelError(f"{name}.log did not run at {wanted} C")
    return output


def read_tones(path, freq):
    """The model's response at each of its tones, from the tone bench's "frequency re im" lines."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError:
        raise ModelError(f"{path}: garbled values") from None
    if table.shape != (len(freq), 3) or not np.all(np.isfinite(table)) or \
            not np.allclose(table[:, 0], freq, rtol=1e-6):
        raise ModelError(f"{path}: does not hold one finite response for each of the {len(freq)} tones")
    return table[:, 1] + 1j * table[:, 2]


def tone_response(params, freq, folder):
    """The model's response at each frequency, run in folder with the subin_params.svh of params."""
    if not (params / "subin_params.svh").is_file():
        raise ModelError(f"{params}: no subin_params.svh")
    folder.mkdir(exist_ok=True)
    (folder / "tones.txt").write_text("".join(f"{value:.9e}\n" for value in freq))
    (folder / "model_tones.txt").unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-I", str(params.resolve()), "-o", "model_tones.vvp", str(MODEL), str(TONES_BENCH)],
        folder, "iverilog.log")
    run(["vvp", "-n", "model_tones.vvp", "+tones=tones.txt", "+out=model_tones.txt"], folder, "vvp.log")
    return read_tones(folder / "model_tones.txt", freq)


def model_response(values, freq, folder, corner):
    (folder / "subin_params.svh").write_text(svh(values, corner))
    return tone_response(folder, freq, folder)


def positive_gain(response, what):
    gain = signed_gain(response)
    if gain <= 0:
        raise ModelError(f"the {what} gain is {gain:.3f}: the outputs are swapped")
    return gain


def main():
    try:
        names = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("header", "netlist", "dir")}
        if missing := [f"SIGNOFF_{key.upper()}" for key, value in names.items() if not value]:
            raise ModelError(f"{', '.join(missing)} not set")
        header, netlist, folder = (Path(names[key]).resolve() for key in ("header", "netlist", "dir"))
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")

        # The core's equal sg13_hv fingers as one instance each: the same
        # circuit, twenty times faster in the closed-loop deck.
        merged = folder / "cells_merged.spice"
        merged.write_text(merge_cell(netlist.read_text(errors="replace"), "subin_core"))
        netlist = merged

        def ota_runs():
            small = spice("parameters", parameter_deck(header, netlist), folder)
            deck = transconductance_deck(header, netlist, read_printed(small, "sum_cm_v"), read_printed(small, "ocm_v"))
            spice("transconductance", deck, folder)

        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(ota_runs), pool.submit(spice, "closed_loop", closed_loop_deck(header, netlist), folder)]
            _, closed_text = (job.result() for job in jobs)

        values, freq, transistors = parameters(folder, closed_text)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            fitted = pool.submit(model_response, values, freq, folder, corner)
            shipped = pool.submit(tone_response, DEFAULTS, freq, folder / "defaults") \
                if corner == DEFAULTS_CORNER else None
            model = fitted.result()
            defaults = shipped.result() if shipped else None
        transistor_gain, model_gain = positive_gain(transistors, "transistors'"), positive_gain(model, "model's")
        transistor_bw, model_bw = bandwidth(freq, transistors), bandwidth(freq, model)
        if defaults is not None:
            defaults_gain, defaults_bw = positive_gain(defaults, "default model's"), bandwidth(freq, defaults)
    except (ModelError, NetlistError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print(f"bw_mhz = {model_bw / 1e6:.2f}")
    print(f"gain = {model_gain:.4f}")
    print(f"bw_error_pct = {error_pct(model_bw, transistor_bw):.2f}")
    print(f"transistor_bw_mhz = {transistor_bw / 1e6:.2f}")
    print(f"transistor_gain = {transistor_gain:.4f}")
    if defaults is not None:
        print(f"defaults_bw_mhz = {defaults_bw / 1e6:.2f}")
        print(f"defaults_gain = {defaults_gain:.4f}")
        print(f"defaults_bw_error_pct = {error_pct(defaults_bw, transistor_bw):.2f}")
    print(f"gm_ms = {values['gm'] * 1e3:.3f}")
    print(f"gm_limit_ua = {values['gm_limit'] * 1e6:.1f}")
    print(f"r_out_kohm = {values['r_out'] / 1e3:.2f}")
    print(f"g_out3_ua_v3 = {values['g_out3'] * 1e6:.2f}")
    print(f"c_out_ff = {values['c_out'] * 1e15:.1f}")
    print(f"c_sum_ff = {values['c_sum'] * 1e15:.1f}")
    print(f"out_high_v = {values['out_high']:.4f}")
    print(f"out_low_v = {values['out_low']:.4f}")
    for name, value in values.items():
        print(f"# {name} {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
