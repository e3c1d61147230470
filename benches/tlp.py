#!/usr/bin/env python3
"""TLP bench: every sg13_lv device of the whole input, unpowered, under a 1 A pulse in PS, PD, NS and ND."""

import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

TOP = Path("spice/subin.sp")
TOP_CELL = "subin"
INSTANCE = "xdut"
PORTS = ("padp", "padn", "outp", "outn", "vocm", "ibias", "vdd", "vss")
LINE, SUPPLY, GROUND = "xdut.linep", "vdd", "vss"

# pad polarity and reference rail of each mode
MODES = {"ps": (1, "vss"), "pd": (1, "vdd"), "ns": (-1, "vss"), "nd": (-1, "vdd")}

# TLP source
SOURCE_OHMS = 50.0
DELAY, RISE, WIDTH, FALL = 5e-9, 10e-9, 100e-9, 10e-9
STOP, STEP = 140e-9, 0.1e-9
# largest internal step: the edges are resolved by ngspice's own error
# control, and the flat top needs no finer grid
MAX_STEP = 2e-9
LOAD = "0.5p"
FLOAT = "1G"

# The plateau is averaged over 70 to 90 % of the width, as a TLP tester does.
WINDOW = (DELAY + RISE + 0.7 * WIDTH, DELAY + RISE + 0.9 * WIDTH)
# The rail is also read 5 ns before the fall, to show that the clamp is still on.
LATE = DELAY + RISE + WIDTH - 5e-9

# The run ends 15 ns after the fall, when every figure has peaked. A peak in
# its last 10 ns means that the run was cut too short, so the bench stops
# with an error.
TAIL = 10e-9

# The extraction keeps capacitance only, so the rails inside the core are
# ideal nodes. The amplifier's supply branches off at the clamp's terminals,
# so the drop that adds to its rail in PS and ND is the clamp's own strap
# and via resistance, taken at the high-resistance end (layout-protection
# note, R_k).
CLAMP_STRAP_OHMS = 0.056
STRAP_MODES = ("ps", "nd")

# pulse sizing: each mode starts from the DUT voltage that the schematic
# settled on at tt, so most modes need one run
TARGET_AMPS = 1.02
ACCEPT_AMPS = (1.0, 1.06)
FIRST_DUT_VOLTS = {"ps": 5.9, "pd": 4.6, "ns": 3.3, "nd": 4.6}
RUNS = 3

LOG_ERRORS = re.compile(r"(?im)^\s*(error|fatal)\b|error:|timestep too small|simulation\(s\) aborted|"
                        r"unable to open|unknown subckt|could not find|no such vector|too (few|many) parameters")


class TlpError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str


@dataclasses.dataclass(frozen=True)
class Stress:
    volts: float
    device: str
    terminal: str
    time: float


# netlist listing

# One device line of ngspice's expanded listing. The kit wraps each MOS in a
# subcircuit around one PSP instance named nsg13_lv_nmos or nsg13_lv_pmos, so
# the instance path is the text between "n." and that name.
LISTED_DEVICE = re.compile(r"^\s*\d+\s*:\s*n\.(\S+)\.n(sg13_lv_[np]mos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", re.M)


def listing_deck(header, netlist, top):
    return "\n".join([
        "* SUBIN TLP device listing",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        f"{INSTANCE.upper()} {' '.join(PORTS).upper()} {TOP_CELL}",
        ".control",
        "listing expand",
        "quit 0",
        ".endc",
        ".end",
    ]) + "\n"


def flat_listing(header, netlist, top, folder):
    """ngspice's own expansion of the whole input, as instance XDUT of the top cell."""
    path = Path(folder) / "tlp_listing.sp"
    path.write_text(listing_deck(header, netlist, top))
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, check=False)
    text = done.stdout + done.stderr
    if done.returncode or (error := LOG_ERRORS.search(text)):
        cause = error[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise TlpError(f"ngspice could not expand the netlist ({cause})")
    if not re.search(r"(?m)^\s*\d+\s*:\s*\.end\s*$", text):
        raise TlpError("ngspice's listing of the netlist has no .end, so it is cut short")
    return text


def lv_devices(listing):
    """Every sg13_lv device of the listing, with its nodes as ngspice names them."""
    found = [Device(path, model, drain, gate, source, bulk)
             for path, model, drain, gate, source, bulk in LISTED_DEVICE.findall(listing)]
    if not found:
        raise TlpError("no sg13_lv device in the expanded netlist")
    return found


def has_node(listing, node):
    return re.search(rf"\s{re.escape(node)}(\s|$)", listing, re.M) is not None


# waveforms

def read_raw(path):
    """{vector name: values} of an ngspice ASCII raw file: node voltages by node name, branch currents as i(source)."""
    path = Path(path)
    if not path.is_file():
        raise TlpError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    head, found, body = text.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)\s*$", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)\s*$", head)
    listed = head.partition("\nVariables:\n")[2].split("\n")
    if not (found and count and points) or re.search(r"(?m)^Flags:.*complex", head):
        raise TlpError(f"{path}: not a real ASCII raw file")
    count, points = int(count[1]), int(points[1])
    names = []
    for line in listed[:count]:
        words = line.split()
        if len(words) < 2 or words[0] != str(len(names)):
            raise TlpError(f"{path}: can't read the variable {line!r}")
        names.append(_vector(words[1]))
    words = body.split()
    if len(names) != count or points < 2 or len(words) != points * (count + 1):
        raise TlpError(f"{path}: {len(words)} numbers for {points} points of {count} variables")
    try:
        table = np.array(words, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise TlpError(f"{path}: garbled values") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise TlpError(f"{path}: garbled values")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def _vector(name):
    name = name.lower()
    if match := re.fullmatch(r"v\((.*)\)", name):
        return match[1]
    if match := re.fullmatch(r"(.*)#branch", name):
        return f"i({match[1]})"
    return name


def wave(waves, node):
    if node == "0":
        return np.zeros_like(wave(waves, "time"))
    if node not in waves:
        raise TlpError(f"no vector {node} in the simulation's results")
    return waves[node]


def gate_stress(waves, device):
    """The device's peak |Vg - Vs|, |Vg - Vd| or |Vg - Vb| over the run."""
    time, gate, worst = wave(waves, "time"), wave(waves, device.gate), None
    for terminal, node in (("source", device.source), ("drain", device.drain), ("bulk", device.bulk)):
        difference = np.abs(gate - wave(waves, node))
        index = int(np.argmax(difference))
        if worst is None or difference[index] > worst.volts:
            worst = Stress(float(difference[index]), device.name, terminal, float(time[index]))
    return worst


def worst_stress(stresses):
    stresses = list(stresses)
    if not stresses:
        raise TlpError("no device to judge")
    return max(stresses, key=lambda stress: stress.volts)


def plateau_current(time, current, start, stop):
    """Time average of |I| from start to stop."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise TlpError(f"fewer than two points between {start:g} and {stop:g} s")
    time, current = time[inside], np.abs(current[inside])
    return float(np.sum(0.5 * (current[1:] + current[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def extreme(values):
    """The value of largest magnitude, with its sign."""
    if len(values) == 0:
        raise TlpError("an empty waveform")
    return float(values[int(np.argmax(np.abs(values)))])


@dataclasses.dataclass
class Result:
    mode: str
    stress: Stress
    amps: float
    pad: float
    line: float
    rail: float
    rail_late: float
    dut_volts: float
    strap_volts: float = 0.0
    amplitude: float = 0.0
    runs: int = 0

    @property
    def lv_stress(self):
        return self.stress.volts + self.strap_volts


def late_peaks(time, peaks, tail=TAIL):
    """The names of the peaks, given as {name: time}, that fall in the last tail seconds of the run."""
    return [name for name, at in peaks.items() if at > time[-1] - tail]


def measure(waves, devices, mode, stop=STOP, strap_ohms=CLAMP_STRAP_OHMS):
    time = wave(waves, "time")
    if time[-1] < stop * (1 - 1e-6):
        raise TlpError(f"the transient stopped at {time[-1]:g} s, not {stop:g} s")
    reference = wave(waves, MODES[mode][1])
    pad = wave(waves, "padp") - reference
    line = wave(waves, LINE) - reference
    rail = wave(waves, SUPPLY) - wave(waves, GROUND)
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    amps = plateau_current(time, wave(waves, "i(vtlp)"), *WINDOW)
    stress = worst_stress(gate_stress(waves, device) for device in devices)

    peaks = {"worst gate voltage": stress.time}
    peaks.update((name, float(time[np.argmax(np.abs(values))])) for name, values in (("pad", pad), ("line", line), ("rail", rail)))
    if late := late_peaks(time, peaks):
        raise TlpError(f"{mode.upper()}: the {', '.join(late)} peaks in the last {TAIL * 1e9:g} ns of the run, "
                       "so the run ends too soon")

    return Result(
        mode=mode,
        stress=stress,
        amps=amps,
        pad=extreme(pad),
        line=extreme(line),
        rail=extreme(rail),
        rail_late=float(np.interp(LATE, time, rail)),
        dut_volts=float(np.mean(np.abs(pad[inside]))),
        strap_volts=amps * strap_ohms if mode in STRAP_MODES else 0.0,
    )


# decks

def saved_nodes(devices):
    nodes = {"padp", LINE, "vdd", "vss", SUPPLY, GROUND}
    nodes.update(node for device in devices for node in (device.drain, device.gate, device.source, device.bulk))
    return sorted(nodes - {"0"})


def deck(mode, amplitude, devices, header, netlist, top, raw):
    sign, reference = MODES[mode]
    floating = [port for port in PORTS if port not in ("padp", "outp", "outn", reference)]
    saves = [f"v({node})" for node in saved_nodes(devices)] + ["i(vtlp)"]
    lines = [
        f"* SUBIN TLP {mode.upper()}, {sign * amplitude:+.3f} V behind {SOURCE_OHMS:g} ohm",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        "",
        f"{INSTANCE.upper()} {' '.join(PORTS).upper()} {TOP_CELL}",
        "",
        "* TLP source",
        f"VTLP SRC 0 PULSE(0 {sign * amplitude:.6g} {DELAY:g} {RISE:g} {FALL:g} {WIDTH:g} 1)",
        f"RTLP SRC PADP {SOURCE_OHMS:g}",
        "",
        "* reference, floating pins and loads",
        "* A 0 V source ties the reference rail to ground, so that the node names are the same in every mode.",
        f"VREF {reference.upper()} 0 0",
        *(f"RF{port.upper()} {port.upper()} 0 {FLOAT}" for port in floating),
        f"COUTP OUTP VSS {LOAD}",
        f"COUTN OUTN VSS {LOAD}",
        "",
        *(".save " + " ".join(saves[start:start + 8]) for start in range(0, len(saves), 8)),
        f".tran {STEP:g} {STOP:g} 0 {MAX_STEP:g}",
        ".control",
        "set filetype=ascii",
        "run",
        f"write {raw}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(mode, amplitude, devices, paths, folder, run):
    stem = folder / f"tlp_{mode}_{run}"
    raw, log = stem.with_suffix(".raw"), stem.with_suffix(".log")
    raw.unlink(missing_ok=True)
    stem.with_suffix(".sp").write_text(deck(mode, amplitude, devices, *paths, raw.name))
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", stem.with_suffix(".sp").name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if done.returncode or (error := LOG_ERRORS.search(text)):
        cause = error[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise TlpError(f"ngspice failed in {mode.upper()} ({cause}); see {log}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if (wanted := os.environ.get("SIGNOFF_TEMP")) and temperatures != {float(wanted)}:
        raise TlpError(f"{log} ran at {', '.join(map(str, temperatures)) or 'no temperature'}, not {wanted} C")
    return measure(read_raw(raw), devices, mode)


def run_mode(mode, devices, paths, folder):
    """Run the mode, resizing the pulse from the DUT voltage until the plateau lands near 1 A."""
    amplitude = SOURCE_OHMS * TARGET_AMPS + FIRST_DUT_VOLTS[mode]
    for run in range(1, RUNS + 1):
        result = simulate(mode, amplitude, devices, paths, folder, run)
        result.amplitude, result.runs = amplitude, run
        if ACCEPT_AMPS[0] <= result.amps <= ACCEPT_AMPS[1]:
            break
        amplitude = SOURCE_OHMS * TARGET_AMPS + result.dut_volts
    return result


def report(result):
    stress = result.stress
    return "\n".join([
        f"lv_stress_v = {result.lv_stress:.4f}",
        f"pulse_a = {result.amps:.4f}",
        f"{result.mode}_vpad_v = {result.pad:.4f}",
        f"{result.mode}_vline_v = {result.line:.4f}",
        f"{result.mode}_rail_v = {result.rail:.4f}",
        f"{result.mode}_rail_late_v = {result.rail_late:.4f}",
        f"{result.mode}_strap_v = {result.strap_volts:.4f}",
        f"# {result.mode.upper()} worst device {stress.device}, gate to {stress.terminal}, {stress.volts:.3f} V "
        f"at {stress.time * 1e9:.1f} ns (source {result.amplitude:.2f} V, run {result.runs} of at most {RUNS})",
    ])


def main():
    try:
        names = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("header", "netlist", "dir")}
        if missing := [f"SIGNOFF_{key.upper()}" for key, value in names.items() if not value]:
            raise TlpError(f"{', '.join(missing)} not set")
        header, netlist, folder = (Path(names[key]).resolve() for key in ("header", "netlist", "dir"))
        top = TOP.resolve()

        listing = flat_listing(header, netlist, top, folder)
        devices = lv_devices(listing)
        if absent := [node for node in (LINE, SUPPLY, GROUND) if not has_node(listing, node)]:
            raise TlpError(f"the expanded netlist has no node {', '.join(absent)}")

        # two modes at a time
        paths = (header, netlist, top)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run_mode, mode, devices, paths, folder) for mode in MODES]
            results = [job.result() for job in jobs]
    except TlpError as error:
        print(f"tlp: {error}", file=sys.stderr)
        return 1

    print(f"# {len(devices)} sg13_lv devices")
    print(f"r_k_ohm = {CLAMP_STRAP_OHMS:.4f}")
    for result in results:
        print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
