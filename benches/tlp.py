#!/usr/bin/env python3
"""TLP bench: every sg13_lv device of the whole input, unpowered, under a 1 A pulse in PS, PD, NS and ND on each pad."""

import concurrent.futures
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fingers import NetlistError, body, cell_span, element_nodes, logical_lines, merged

TOP = Path("spice/subin.sp")
TOP_CELL = "subin"
CORE_CELL = "subin_core"
INSTANCE = "xdut"
PORTS = ("padp", "padn", "outp", "outn", "vocm", "ibias", "vdd", "vss")
PADS = ("padp", "padn")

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

# Path resistance. The extraction keeps capacitance only, so each block of
# the 1 A path gets rail nodes of its own inside the core, joined to the
# core's VDD and VSS (the clamp's TopMetal2 stripes) through these lumped
# resistors: ohms at the kit's high-end sheet and cut values, from the drawn
# layout (layout-protection note, Path resistance).
BLOCKS = ("padp", "padn", "linep", "linen", "clamp", "amp")
STAGES = {"padp": "PADP", "padn": "PADN", "linep": "LINEP", "linen": "LINEN"}


def stage_path(stage, lead, node_p, node_n, vdd, vss, vdd_bus, vss_bus):
    """A stage's segments: its node plate to the MP and MN drains, its MP and MN sources to its rail plates,
    and the plates to the clamp's stripes, each bus given as (node, ohms) pieces from the plate outwards."""
    plate = f"path_{stage}_plate" if lead else STAGES[stage]
    segments = [(STAGES[stage], plate, lead)] if lead else []
    segments += [(plate, f"path_{stage}_node_p", node_p), (plate, f"path_{stage}_node_n", node_n),
                 (f"path_{stage}_vdd", f"path_{stage}_vdd_plate", vdd),
                 (f"path_{stage}_vss", f"path_{stage}_vss_plate", vss)]
    for rail, bus in (("vdd", vdd_bus), ("vss", vss_bus)):
        here = f"path_{stage}_{rail}_plate"
        for node, ohms in bus:
            segments.append((here, node, ohms))
            here = node
    return segments


# The pad stages sit beside the clamp and take its stripes directly. The
# line stages have buses of their own.
PATH = (
    *stage_path("padp", 0.022, 0.593, 0.375, 0.491, 0.366, [("VDD", 0.0055)], [("VSS", 0.0069)]),
    *stage_path("padn", 0.022, 0.593, 0.375, 0.491, 0.366, [("VDD", 0.0055)], [("VSS", 0.0069)]),
    *stage_path("linep", 0.0, 1.015, 0.640, 0.695, 0.506,
                [("path_vdd_bus_left", 0.0144), ("VDD", 0.042)], [("path_vss_bus_left", 0.062), ("VSS", 0.118)]),
    *stage_path("linen", 0.0, 1.015, 0.640, 0.695, 0.506,
                [("path_vdd_bus_right", 0.0144), ("VDD", 0.042)], [("path_vss_bus_right", 0.062), ("VSS", 0.118)]),
    # the clamp's straps, stripes to fingers
    ("path_clamp_vdd", "VDD", 0.0271),
    ("path_clamp_vss", "VSS", 0.0274),
    # The amplifier's own branch from the clamp's stripes: the TopMetal2
    # column and the ota's taps, and the Metal5 riser. The cmfb's tap (0.79
    # ohm) is taken as the ota's, since both carry microamperes in a pulse.
    ("path_amp_vdd", "VDD", 1.107),
    ("path_amp_vss", "VSS", 3.060),
)

# the amplifier's rail and the clamp's own, inside the core instance
CORE = f"{INSTANCE}.xcore"
SUPPLY, GROUND = f"{CORE}.path_amp_vdd", f"{CORE}.path_amp_vss"
CLAMP_SUPPLY, CLAMP_GROUND = f"{CORE}.path_clamp_vdd", f"{CORE}.path_clamp_vss"

# pulse sizing: each mode starts from the DUT voltage that the schematic
# settled on at tt, so most modes need one run. SIGNOFF_TLP_AMPS sets
# another plateau (make tlp-2a).
PLATEAU_AMPS = 1.0
TARGET, ACCEPT = 1.02, (1.0, 1.06)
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


# path resistance

def block_of(nodes, model):
    """The block of the 1 A path whose rails an element of the core sits on."""
    low = [node.lower() for node in nodes]
    model = (model or "").lower()
    by_node = {node.lower(): block for block, node in STAGES.items()}
    if model in ("esd_pad", "esd_line"):
        if low[0] not in by_node:
            raise TlpError(f"a {model} on {nodes[0]}, which is not a pad or line node")
        return by_node[low[0]]
    if model == "rail_clamp" or any(node.startswith("xclamp_") for node in low):
        return "clamp"
    stages = {by_node[node] for node in low if node in by_node}
    if len(stages) == 1:
        stage = stages.pop()
        if model.startswith("sg13_hv_") and set(low) <= {"vdd", "vss", STAGES[stage].lower()}:
            return stage
        if model == "":
            return stage
    return "amp"


def rewire(words, block):
    """The element on its block's rails; a stage's MP and MN fingers leave its node for their own drain nodes.

    A stage drawn as one instance (the schematic) keeps its node on the port, since its MP and MN sit inside it.
    """
    nodes, model = element_nodes(words)
    drain = {"sg13_hv_pmos": "node_p", "sg13_hv_nmos": "node_n"}.get((model or "").lower())
    renamed = []
    for node in nodes:
        low = node.lower()
        if low in ("vdd", "vss"):
            renamed.append(f"path_{block}_{low}")
        elif block in STAGES and drain and low == STAGES[block].lower():
            renamed.append(f"path_{block}_{drain}")
        else:
            renamed.append(node)
    return [words[0], *renamed, *words[1 + len(nodes):]]


ANCHORS = {"vdd", "vss", *(node.lower() for node in STAGES.values())}


def check_path(path, used):
    """Every block node that an element uses is in the path, and each reaches a port of the core."""
    links = {}
    for node_a, node_b, ohms in path:
        if not ohms > 0:
            raise TlpError(f"the path segment {node_a} to {node_b} has {ohms} ohm")
        links.setdefault(node_a.lower(), set()).add(node_b.lower())
        links.setdefault(node_b.lower(), set()).add(node_a.lower())
    if missing := sorted(node for node in used if node not in links):
        raise TlpError(f"the path has no segment on {', '.join(missing)}")
    for start in links:
        seen, todo = {start}, [start]
        while todo:
            for other in links[todo.pop()] - seen:
                seen.add(other)
                todo.append(other)
        if not ANCHORS & seen:
            raise TlpError(f"the path node {start} reaches none of the core's ports")


def wrap_core(text, path=PATH):
    """The netlist with the core's blocks on rails of their own, joined by the path's resistors."""
    try:
        lines = logical_lines(text)
        head, end = cell_span(lines, CORE_CELL)
        elements, blocks, used = [], set(), set()
        for words in body(lines, head, end, CORE_CELL):
            nodes, model = element_nodes(words)
            if model is None and {node.lower() for node in nodes} <= {"vdd", "vss"}:
                elements.append(words)
                continue
            block = block_of(nodes, model)
            words = rewire(words, block)
            used.update(node.lower() for node in words[1:1 + len(nodes)] if node.lower().startswith("path_"))
            blocks.add(block)
            elements.append(words)
        if missing := [block for block in BLOCKS if block not in blocks]:
            raise TlpError(f"{CORE_CELL} has no element of {', '.join(missing)}")
        check_path(path, used)
        elements = merged(elements)
    except NetlistError as error:
        raise TlpError(str(error)) from None

    resistors = [f"RPATH{index} {node_a} {node_b} {ohms:.6g}" for index, (node_a, node_b, ohms) in enumerate(path)]
    core = ["* blocks on rails of their own, parallel hv devices merged (benches/tlp.py)", *elements,
            "* path resistance", *resistors]
    return "\n".join(lines[:head + 1] + core + lines[end:]) + "\n"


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


def pulse_key(mode, pad):
    """The name of a mode on a pad in the printed figures: ps on PADP, ps_padn on PADN."""
    return mode if pad == "padp" else f"{mode}_{pad}"


@dataclasses.dataclass
class Result:
    mode: str
    stress: Stress
    amps: float
    pad: float
    pad_plateau: float
    line: float
    rail: float
    rail_late: float
    clamp: float
    dut_volts: float
    pad_name: str = "padp"
    amplitude: float = 0.0
    runs: int = 0

    @property
    def lv_stress(self):
        return self.stress.volts

    @property
    def rail_peak(self):
        return abs(self.rail)

    @property
    def key(self):
        return pulse_key(self.mode, self.pad_name)


def late_peaks(time, peaks, tail=TAIL):
    """The names of the peaks, given as {name: time}, that fall in the last tail seconds of the run."""
    return [name for name, at in peaks.items() if at > time[-1] - tail]


def measure(waves, devices, mode, pad="padp", stop=STOP):
    time = wave(waves, "time")
    if time[-1] < stop * (1 - 1e-6):
        raise TlpError(f"the transient stopped at {time[-1]:g} s, not {stop:g} s")
    reference = wave(waves, MODES[mode][1])
    pad_volts = wave(waves, pad) - reference
    line = wave(waves, line_node(pad)) - reference
    rail = wave(waves, SUPPLY) - wave(waves, GROUND)
    clamp = wave(waves, CLAMP_SUPPLY) - wave(waves, CLAMP_GROUND)
    inside = (time >= WINDOW[0]) & (time <= WINDOW[1])
    amps = plateau_current(time, wave(waves, "i(vtlp)"), *WINDOW)
    stress = worst_stress(gate_stress(waves, device) for device in devices)

    peaks = {"worst gate voltage": stress.time}
    peaks.update((name, float(time[np.argmax(np.abs(values))]))
                 for name, values in (("pad", pad_volts), ("line", line), ("rail", rail)))
    if late := late_peaks(time, peaks):
        raise TlpError(f"{pulse_key(mode, pad).upper()}: the {', '.join(late)} peaks in the last {TAIL * 1e9:g} ns "
                       "of the run, so the run ends too soon")

    return Result(
        mode=mode,
        stress=stress,
        amps=amps,
        pad=extreme(pad_volts),
        pad_plateau=float(np.mean(pad_volts[inside])),
        line=extreme(line),
        rail=extreme(rail),
        rail_late=float(np.interp(LATE, time, rail)),
        clamp=extreme(clamp),
        dut_volts=float(np.mean(np.abs(pad_volts[inside]))),
        pad_name=pad,
    )


# decks

def line_node(pad):
    return f"{INSTANCE}.line{pad[-1]}"


def saved_nodes(devices, pad):
    nodes = {pad, line_node(pad), "vdd", "vss", SUPPLY, GROUND, CLAMP_SUPPLY, CLAMP_GROUND}
    nodes.update(node for device in devices for node in (device.drain, device.gate, device.source, device.bulk))
    return sorted(nodes - {"0"})


def deck(mode, pad, amplitude, devices, header, netlist, top, raw):
    sign, reference = MODES[mode]
    floating = [port for port in PORTS if port not in (pad, "outp", "outn", reference)]
    saves = [f"v({node})" for node in saved_nodes(devices, pad)] + ["i(vtlp)"]
    lines = [
        f"* SUBIN TLP {mode.upper()} on {pad.upper()}, {sign * amplitude:+.3f} V behind {SOURCE_OHMS:g} ohm",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{top}"',
        "",
        f"{INSTANCE.upper()} {' '.join(PORTS).upper()} {TOP_CELL}",
        "",
        "* TLP source",
        f"VTLP SRC 0 PULSE(0 {sign * amplitude:.6g} {DELAY:g} {RISE:g} {FALL:g} {WIDTH:g} 1)",
        f"RTLP SRC {pad.upper()} {SOURCE_OHMS:g}",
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


def simulate(mode, pad, amplitude, devices, paths, folder, run):
    stem = folder / f"tlp_{pulse_key(mode, pad)}_{run}"
    raw, log = stem.with_suffix(".raw"), stem.with_suffix(".log")
    raw.unlink(missing_ok=True)
    stem.with_suffix(".sp").write_text(deck(mode, pad, amplitude, devices, *paths, raw.name))
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", stem.with_suffix(".sp").name], cwd=folder, stdout=output,
                              stderr=subprocess.STDOUT, check=False)
    text = log.read_text(errors="replace")
    if done.returncode or (error := LOG_ERRORS.search(text)):
        cause = error[0].strip() if done.returncode == 0 else f"exit code {done.returncode}"
        raise TlpError(f"ngspice failed in {pulse_key(mode, pad).upper()} ({cause}); see {log}")
    temperatures = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if (wanted := os.environ.get("SIGNOFF_TEMP")) and temperatures != {float(wanted)}:
        raise TlpError(f"{log} ran at {', '.join(map(str, temperatures)) or 'no temperature'}, not {wanted} C")
    return measure(read_raw(raw), devices, mode, pad)


def plateau_goal():
    """The plateau current that the pulse is sized for, 1 A unless SIGNOFF_TLP_AMPS says otherwise."""
    text = os.environ.get("SIGNOFF_TLP_AMPS", "")
    if not text:
        return PLATEAU_AMPS
    try:
        amps = float(text)
    except ValueError:
        raise TlpError(f"SIGNOFF_TLP_AMPS is {text!r}, not a current in A") from None
    if not 0.1 <= amps <= 5.0:
        raise TlpError(f"SIGNOFF_TLP_AMPS is {amps:g} A, outside 0.1 to 5 A")
    return amps


def run_mode(mode, pad, devices, paths, folder, goal=PLATEAU_AMPS):
    """Run the mode, resizing the pulse from the DUT voltage until the plateau lands near the goal."""
    low, high = (goal * bound for bound in ACCEPT)
    amplitude = SOURCE_OHMS * TARGET * goal + FIRST_DUT_VOLTS[mode]
    for run in range(1, RUNS + 1):
        result = simulate(mode, pad, amplitude, devices, paths, folder, run)
        result.amplitude, result.runs = amplitude, run
        if low <= result.amps <= high:
            break
        amplitude = SOURCE_OHMS * TARGET * goal + result.dut_volts
    return result


def report(result):
    stress, key = result.stress, result.key
    return "\n".join([
        f"lv_stress_v = {result.lv_stress:.4f}",
        f"pulse_a = {result.amps:.4f}",
        f"rail_peak_v = {result.rail_peak:.4f}",
        f"{key}_vpad_v = {result.pad:.4f}",
        f"{key}_vpad_plateau_v = {result.pad_plateau:.4f}",
        f"{key}_vline_v = {result.line:.4f}",
        f"{key}_rail_v = {result.rail:.4f}",
        f"{key}_rail_late_v = {result.rail_late:.4f}",
        f"{key}_clamp_v = {result.clamp:.4f}",
        f"# {key.upper()} worst device {stress.device}, gate to {stress.terminal}, {stress.volts:.3f} V "
        f"at {stress.time * 1e9:.1f} ns (source {result.amplitude:.2f} V, run {result.runs} of at most {RUNS})",
    ])


def main():
    try:
        names = {key: os.environ.get(f"SIGNOFF_{key.upper()}") for key in ("header", "netlist", "dir")}
        if missing := [f"SIGNOFF_{key.upper()}" for key, value in names.items() if not value]:
            raise TlpError(f"{', '.join(missing)} not set")
        header, netlist, folder = (Path(names[key]).resolve() for key in ("header", "netlist", "dir"))
        top = TOP.resolve()
        goal = plateau_goal()
        if not netlist.is_file():
            raise TlpError(f"{netlist}: no such file")

        wrapped = folder / "tlp_core.spice"
        wrapped.write_text(wrap_core(netlist.read_text(errors="replace")))
        listing = flat_listing(header, wrapped, top, folder)
        devices = lv_devices(listing)
        nodes = [line_node(pad) for pad in PADS] + [SUPPLY, GROUND, CLAMP_SUPPLY, CLAMP_GROUND]
        if absent := [node for node in nodes if not has_node(listing, node)]:
            raise TlpError(f"the expanded netlist has no node {', '.join(absent)}")

        # two runs at a time
        paths = (header, wrapped, top)
        with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
            jobs = [pool.submit(run_mode, mode, pad, devices, paths, folder, goal) for pad in PADS for mode in MODES]
            results = [job.result() for job in jobs]
    except TlpError as error:
        print(f"tlp: {error}", file=sys.stderr)
        return 1

    print(f"# {len(devices)} sg13_lv devices, plateau aimed at {goal:g} A")
    print(f"# path resistance: {len(PATH)} segments, {sum(ohms for *_, ohms in PATH):.3f} ohm in all")
    for result in results:
        print(report(result))
    return 0


if __name__ == "__main__":
    sys.exit(main())
