#!/usr/bin/env python3
"""Datasheet plots of SUBIN from the run folders of `signoff run signoff/subin.toml`."""

import argparse
import html
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import sine_fft  # noqa: E402
import tlp  # noqa: E402

SCRIPT = "doc/plots/make_plots.py"
OUT = ROOT / "doc" / "plots"
LIMITS = ROOT / "signoff" / "subin.limits.toml"
CORNERS = ("tt", "ss_hot", "ff_cold")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green"}
SIZE = (6.0, 3.5)
DPI = 100
MAX_BYTES = 150_000

S11_SPAN = (10e6, 2e9)
GAIN_SPAN = (1e6, 10e9)
HARMONICS = 10
FLOOR_DBC = -140.0

SCHEMATIC = ROOT / "xschem" / "ota.sch"
LAYOUT = ROOT / "build" / "gds" / "subin_core.gds"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")

# layers named in the layout plot's legend, bottom to top
LEGEND_LAYERS = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
TOP_METALS = ("126/0", "134/0")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PlotError(Exception):
    pass


def kit():
    if not os.environ.get("PDK_ROOT"):
        raise PlotError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech"


# readers

def read_wrdata(path):
    """Scale and value columns of ngspice's wrdata for one real vector: two numbers a line, no header."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise PlotError(f"{path}:{number}: expected two columns, found {len(words)}")
        try:
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise PlotError(f"{path}: non-finite values")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise PlotError(f"{path}: the scale column does not rise")
    return table[:, 0], table[:, 1]


def printed(path, name):
    """The one value that a run's log prints as `name = number`."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} values printed as {name}, expected one")
    return float(found[0])


def netlist_source(folder):
    """"extracted layout" or "schematic", from the second line that signoff writes into a run's cells.spice."""
    path = Path(folder) / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with open(path, errors="replace") as netlist:
        lines = [netlist.readline().strip() for _ in range(2)]
    if lines[1] == "* subin_core, extracted by Magic":
        return "extracted layout"
    if lines[1] == "* subin_core":
        return "schematic"
    raise PlotError(f"{path}: can't tell whether subin_core is extracted or drawn ({lines[1]!r})")


TLP_KEYS = {tlp.pulse_key(mode, pad): (mode, pad) for pad in tlp.PADS for mode in tlp.MODES}


def tlp_modes(path):
    """{pulse: (lv_stress_v, device, terminal, run)} from the lines that benches/tlp.py prints, pulse as ps or ps_padn."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found, stress = {}, None
    for line in path.read_text(errors="replace").splitlines():
        if match := re.fullmatch(rf"lv_stress_v = ({NUMBER})", line.strip()):
            stress = float(match[1])
        elif match := re.match(r"# ((?:PS|PD|NS|ND)(?:_PADN)?) worst device (\S+), gate to (source|drain|bulk), .*\brun (\d+) of",
                               line):
            key = match[1].lower()
            if stress is None or key in found:
                raise PlotError(f"{path}: the lines of {match[1]} are out of order")
            found[key] = (stress, match[2], match[3], int(match[4]))
            stress = None
    if sorted(found) != sorted(TLP_KEYS):
        raise PlotError(f"{path}: modes {', '.join(sorted(found)) or 'none'} printed, expected {', '.join(sorted(TLP_KEYS))}")
    return found


def limits():
    with open(LIMITS, "rb") as file:
        table = tomllib.load(file)
    corners = {corner["name"]: corner for corner in table.get("corner", [])}
    rows = {row["name"]: row for row in table.get("spec", [])}
    return corners, rows


def limit(rows, name, key):
    if name not in rows or key not in rows[name]:
        raise PlotError(f"{LIMITS}: no {key} for the row {name}")
    return float(rows[name][key])


def corner_label(corners, name):
    if name not in corners:
        raise PlotError(f"{LIMITS}: no corner {name}")
    corner = corners[name]
    if not all(isinstance(corner.get(key), (int, float)) for key in ("vdd", "temp")):
        raise PlotError(f"{LIMITS}: corner {name} has no vdd or temp")
    return f"{name}, {corner['vdd']:g} V, {corner['temp']:g} C"


def falling_edge(frequency, gain_db):
    """First frequency where the gain falls 3 dB under its first point, interpolated as ngspice's meas does."""
    edge = gain_db[0] - 3
    below = np.nonzero(gain_db < edge)[0]
    if len(below) == 0 or below[0] == 0:
        raise PlotError("the gain never falls 3 dB under its low-frequency value")
    index = below[0]
    fraction = (gain_db[index - 1] - edge) / (gain_db[index - 1] - gain_db[index])
    return frequency[index - 1] + fraction * (frequency[index] - frequency[index - 1]), edge


def spans(frequency, span, path):
    if frequency[0] > span[0] * (1 + 1e-6) or frequency[-1] < span[1] * (1 - 1e-6):
        raise PlotError(f"{path}: covers {frequency[0]:g} to {frequency[-1]:g} Hz, not {span[0]:g} to {span[1]:g} Hz")


# figures

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def frequency_axis(axes, span):
    from matplotlib.ticker import FuncFormatter
    axes.set_xscale("log")
    axes.set_xlim(span[0] / 1e6, span[1] / 1e6)
    axes.xaxis.set_major_formatter(FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("frequency (MHz)")


def footnote(figure, text):
    figure.text(0.01, 0.012, text, fontsize=6.5, color="0.35", ha="left", va="bottom")


def save(context, figure, name):
    figure.savefig(context["out"] / name, dpi=DPI)
    pyplot().close(figure)


def run_note(context, sources):
    if len(set(sources)) != 1:
        raise PlotError(f"the plotted runs mix sources: {', '.join(sorted(set(sources)))}")
    return f"Source: {sources[0]}. {context['label']}.\nDrawn by {SCRIPT}."


def bench_folder(context, bench, corner):
    folder = context["run"] / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run folder")
    return folder


def plot_s11(context):
    corners, rows = limits()
    ceiling = limit(rows, "s11", "max")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    sources = []
    for corner in CORNERS:
        folder = bench_folder(context, "s11", corner)
        frequency, s11_db = read_wrdata(folder / "s11_curve.txt")
        spans(frequency, S11_SPAN, folder / "s11_curve.txt")
        worst = printed(folder / "run.log", "s11_max_db")
        if abs(s11_db.max() - worst) > 0.01:
            raise PlotError(f"{folder}: the curve peaks at {s11_db.max():.3f} dB, the log prints {worst:.3f} dB")
        sources.append(netlist_source(folder))
        axes.plot(frequency / 1e6, s11_db, color=COLOURS[corner],
                  label=f"{corner_label(corners, corner)}: worst {worst:.1f} dB")
    axes.axhline(ceiling, color="black", linestyle="--", linewidth=1)
    axes.annotate(f"limit {ceiling:g} dB", (S11_SPAN[1] / 1e6, ceiling), textcoords="offset points", xytext=(-4, 3),
                  ha="right", fontsize=7)
    frequency_axis(axes, S11_SPAN)
    axes.set_ylim(top=ceiling + 3)
    axes.set_ylabel("differential S11 (dB)")
    axes.set_title("Differential return loss at the pads", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=7, loc="upper left", bbox_to_anchor=(0, ceiling - 0.5),
                bbox_transform=axes.get_yaxis_transform())
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footnote(figure, run_note(context, sources))
    save(context, figure, "s11.png")


def plot_gain(context):
    corners, rows = limits()
    floor = limit(rows, "bandwidth", "min")
    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    sources = []
    for corner in CORNERS:
        folder = bench_folder(context, "ac", corner)
        frequency, gain_db = read_wrdata(folder / "ac_curve.txt")
        spans(frequency, GAIN_SPAN, folder / "ac_curve.txt")
        bandwidth, edge = falling_edge(frequency, gain_db)
        reported = printed(folder / "run.log", "bw_mhz") * 1e6
        if abs(bandwidth / reported - 1) > 1e-3:
            raise PlotError(f"{folder}: the curve falls 3 dB at {bandwidth / 1e6:.1f} MHz, "
                            f"the log prints {reported / 1e6:.1f} MHz")
        sources.append(netlist_source(folder))
        colour = COLOURS[corner]
        axes.plot(frequency / 1e6, gain_db, color=colour,
                  label=f"{corner_label(corners, corner)}: -3 dB at {bandwidth / 1e6:.0f} MHz")
        axes.plot(bandwidth / 1e6, edge, "o", color=colour, markersize=4)
    axes.axvline(floor, color="black", linestyle="--", linewidth=1, label=f"bandwidth limit {floor:g} MHz")
    frequency_axis(axes, GAIN_SPAN)
    axes.set_ylabel("gain OUTP-OUTN / PADP-PADN (dB)")
    axes.set_title("Closed-loop differential gain from the pads", fontsize=10)
    axes.grid(True, which="both", linewidth=0.4)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footnote(figure, run_note(context, sources))
    save(context, figure, "gain.png")


def plot_spectrum(context):
    folder = bench_folder(context, "sine", "tt")
    record = sine_fft.load(folder / "sine.txt")
    time, pad, out = record["time"], record["pad"], record["out"]
    points, periods = sine_fft.coherent(time)
    hd3, _, _ = sine_fft.analyse(time, pad, out)
    spectrum = np.abs(np.fft.rfft(out[:points]))
    if (HARMONICS + 1) * periods >= len(spectrum):
        raise PlotError(f"{folder / 'sine.txt'}: record too coarse for {HARMONICS} harmonics")
    step = 1 / (points * np.mean(np.diff(time)))
    shown = np.arange((HARMONICS + 1) * periods)
    level = 20 * np.log10(np.maximum(spectrum[shown] / spectrum[periods], 10 ** (FLOOR_DBC / 20)))

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    axes.vlines(shown * step / 1e6, FLOOR_DBC, level, color="tab:blue", linewidth=1)
    for order in range(2, HARMONICS + 1):
        value = level[order * periods]
        if value > FLOOR_DBC + 10:
            axes.annotate(f"H{order}\n{value:.1f}", (order * periods * step / 1e6, value),
                          textcoords="offset points", xytext=(0, 4), ha="center", fontsize=6.5)
    axes.set_xlim(0, (HARMONICS + 0.5) * periods * step / 1e6)
    axes.set_ylim(FLOOR_DBC, 10)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output OUTP-OUTN (dBc)")
    axes.set_title(f"Output spectrum at {sine_fft.F0 / 1e6:g} MHz, tt: HD3 {hd3:.1f} dBc", fontsize=10)
    axes.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footnote(figure, run_note(context, [netlist_source(folder)]))
    save(context, figure, "spectrum.png")


def worst_tlp(context):
    """Corner, mode and printed figures of the largest lv_stress_v over the tlp run folders."""
    bench = context["run"] / "spec" / "tlp"
    folders = sorted(path for path in bench.iterdir() if path.is_dir()) if bench.is_dir() else []
    if not folders:
        raise PlotError(f"{bench}: no tlp run folders")
    candidates = []
    for folder in folders:
        modes = tlp_modes(folder / "command.log")
        candidates += [(figures[0], folder, mode, figures) for mode, figures in modes.items()]
    _, folder, mode, figures = max(candidates, key=lambda candidate: candidate[0])

    report = context["run"] / "report.json"
    if report.is_file():
        value = json.loads(report.read_text()).get("figures", {}).get("spec.tlp_stress")
        if value is None or abs(value - figures[0]) > 5e-4:
            raise PlotError(f"{report}: tlp_stress is {value}, the worst printed lv_stress_v is {figures[0]}")
    return folder, mode, figures


def lv_devices(folder):
    """The sg13_lv devices of the run's own netlist (the core as the tlp bench wrapped it), through its listing."""
    with tempfile.TemporaryDirectory() as scratch:
        # The kit's models need its OSDI libraries, which signoff loads for its own runs.
        osdi = kit() / "ngspice" / "osdi"
        if not all((osdi / name).is_file() for name in OSDI):
            raise PlotError(f"{osdi}: the kit's OSDI models are missing")
        Path(scratch, ".spiceinit").write_text("".join(f"osdi {osdi / name}\n" for name in OSDI))
        listing = tlp.flat_listing(folder / "header.spice", folder / "tlp_core.spice", (ROOT / tlp.TOP).resolve(), scratch)
    return tlp.lv_devices(listing)


def plot_tlp(context):
    corners, rows = limits()
    ceiling = limit(rows, "tlp_stress", "max")
    folder, key, (stress, device_name, terminal, run) = worst_tlp(context)
    mode, pad = TLP_KEYS[key]
    raw = folder / f"tlp_{key}_{run}.raw"
    later = folder / f"tlp_{key}_{run + 1}.raw"
    if later.exists():
        raise PlotError(f"{later} is a later run than the run {run} that the log reports")

    waves = tlp.read_raw(raw)
    devices = lv_devices(folder)
    result = tlp.measure(waves, devices, mode, pad)
    if result.stress.device != device_name or abs(result.lv_stress - stress) > 2e-3:
        raise PlotError(f"{raw}: gives {result.stress.device} at {result.lv_stress:.4f} V, "
                        f"the log prints {device_name} at {stress:.4f} V")
    device = next(device for device in devices if device.name == device_name)

    time = tlp.wave(waves, "time") * 1e9
    reference = tlp.MODES[mode][1]
    line = f"LINE{pad[-1].upper()}"
    traces = [
        (f"{pad.upper()} to {reference.upper()}", tlp.wave(waves, pad) - tlp.wave(waves, reference), "tab:blue"),
        (f"{line} to {reference.upper()}", tlp.wave(waves, tlp.line_node(pad)) - tlp.wave(waves, reference), "tab:orange"),
        ("VDD to VSS at the amplifier", tlp.wave(waves, tlp.SUPPLY) - tlp.wave(waves, tlp.GROUND), "tab:green"),
        (f"{device_name} gate to {terminal}",
         tlp.wave(waves, device.gate) - tlp.wave(waves, getattr(device, terminal)), "tab:red"),
    ]
    sign = np.sign(tlp.extreme(traces[-1][1])) or 1.0

    plt = pyplot()
    figure, axes = plt.subplots(figsize=SIZE)
    for label, values, colour in traces:
        axes.plot(time, values, color=colour, linewidth=1, label=label)
    axes.axhline(sign * ceiling, color="black", linestyle="--", linewidth=1, label=f"tlp_stress limit {ceiling:g} V")
    axes.set_xlim(time[0], time[-1])
    low, high = axes.get_ylim()
    axes.set_ylim(low - 0.4 * (high - low), high)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title(f"TLP {mode.upper()} on {pad.upper()} at {corner_label(corners, folder.name)}: "
                   f"{result.amps:.3f} A, worst sg13_lv {result.lv_stress:.2f} V", fontsize=10)
    axes.grid(True, linewidth=0.4)
    axes.legend(fontsize=6.5, loc="lower center", ncol=2)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footnote(figure, run_note(context, [netlist_source(folder)]))
    save(context, figure, "tlp.png")


def plot_schematic(context):
    rcfile = kit() / "xschem" / "xschemrc"
    if not rcfile.is_file():
        raise PlotError(f"{rcfile}: no such file")
    Path(os.environ.get("HOME", ROOT / "build" / "home"), ".xschem").mkdir(parents=True, exist_ok=True)
    version = subprocess.run(["xschem", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False)
    version = re.search(r"V(\d+\.\d+\.\d+)", version.stdout + version.stderr)
    xschem = f"xschem {version[1]}" if version else "xschem"
    with tempfile.TemporaryDirectory() as scratch:
        exported = Path(scratch) / "ota.svg"
        done = subprocess.run(
            ["xschem", "-x", "-q", "--tcl", "set undo_type memory; set dark_colorscheme 0", "--rcfile", str(rcfile),
             "--svg", "--plotfile", str(exported), str(SCHEMATIC.relative_to(ROOT))],
            cwd=ROOT, env={**os.environ, "PDK": "ihp-sg13g2"}, capture_output=True, text=True,
            stdin=subprocess.DEVNULL, timeout=300, check=False)
        if done.returncode or not exported.is_file():
            raise PlotError(f"xschem wrote no SVG of {SCHEMATIC} (exit code {done.returncode}): "
                            f"{(done.stdout + done.stderr).strip()[-400:]}")
        text = exported.read_text()

    # xschem gives no caption, so a band for the footnote is added under its drawing.
    head = re.fullmatch(r'(?s)(<svg [^>]*?width="([\d.]+)" height="([\d.]+)"[^>]*>)(.*</svg>)\s*', text)
    if not head:
        raise PlotError(f"xschem's SVG of {SCHEMATIC} has no width and height on its first line")
    width, height = float(head[2]), float(head[3])
    band = 16
    note = (f"Source: schematic {SCHEMATIC.relative_to(ROOT)}, {context['tree']}. "
            f"Exported by {xschem} through {SCRIPT}.")
    caption = (f'<rect x="0" y="{height:g}" width="{width:g}" height="{band}" fill="#ffffff"/>\n'
               f'<text x="6" y="{height + 11:g}" font-family="sans-serif" font-size="8" fill="#595959">'
               f"{html.escape(note)}</text>\n")
    svg = head[1].replace(f'height="{head[3]}"', f'height="{height + band:g}"', 1) + head[4].replace(
        "</svg>", caption + "</svg>")
    (context["out"] / "ota.svg").write_text(svg)


def lyp_colours(path):
    colours = {}
    for entry in ElementTree.parse(path).getroot().iter("properties"):
        name = (entry.findtext("name") or "").split(".")[0]
        if name in LEGEND_LAYERS and (entry.findtext("name") or "").endswith(".drawing"):
            colours[name] = entry.findtext("fill-color")
    if missing := [name for name in LEGEND_LAYERS if not colours.get(name)]:
        raise PlotError(f"{path}: no drawing colour for {', '.join(missing)}")
    return colours


def plot_layout(context):
    import klayout.db
    import klayout.lay
    from matplotlib.patches import Patch

    properties = kit() / "klayout" / "tech" / "sg13g2.lyp"
    if not LAYOUT.is_file():
        raise PlotError(f"{LAYOUT}: no such file (make {LAYOUT.relative_to(ROOT)})")
    if not properties.is_file():
        raise PlotError(f"{properties}: no such file")

    view = klayout.lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    top = layout.top_cell()
    box = top.dbbox()
    if box.empty() or box.width() <= 0:
        raise PlotError(f"{LAYOUT}: an empty top cell")
    drawn = {f"{info.layer}/{info.datatype}" for info in layout.layer_infos()}
    if missing := [layer for layer in TOP_METALS if layer not in drawn]:
        raise PlotError(f"{LAYOUT}: no shapes on the top metal layers {', '.join(missing)}")
    shown = 0
    for node in view.each_layer():
        if node.source.split("@")[0] in TOP_METALS:
            node.visible = True
            shown += 1
    if shown != len(TOP_METALS):
        raise PlotError(f"{properties}: the top metal layers are not in the layer list")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(box)

    figure_size = (6.0, 5.0)
    pixels_high = int(0.8 * figure_size[1] * DPI)
    pixels_wide = int(pixels_high * box.width() / box.height())
    with tempfile.TemporaryDirectory() as scratch:
        image = Path(scratch) / "layout.png"
        view.save_image_with_options(str(image), pixels_wide, pixels_high, 0, 3, 0, box, False)
        plt = pyplot()
        pixels = plt.imread(image)

    colours = lyp_colours(properties)
    figure, axes = plt.subplots(figsize=figure_size)
    axes.imshow(pixels, extent=(box.left, box.right, box.bottom, box.top), interpolation="antialiased")
    axes.set_xlabel("x (um)")
    axes.set_ylabel("y (um)")
    axes.set_title(f"{top.name}, drawn layout", fontsize=10)
    handles = [Patch(facecolor=colours[name], edgecolor="0.3", label=name)
               for name in reversed(LEGEND_LAYERS)]
    axes.legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.04, 1.0), frameon=False)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    footnote(figure, f"Source: drawn layout {LAYOUT.relative_to(ROOT)}, {box.width():.1f} x {box.height():.1f} um, "
                     f"{context['tree']}.\nRendered by KLayout {klayout.db.__version__} through {SCRIPT}.")
    save(context, figure, "layout.png")


PLOTS = {"s11": plot_s11, "gain": plot_gain, "spectrum": plot_spectrum, "tlp": plot_tlp,
         "ota": plot_schematic, "layout": plot_layout}


def tree_label():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=False)
    if done.returncode:
        raise PlotError("not in a git work tree, so the commit can't be named: pass --label")
    return f"commit {done.stdout.strip()} of the working tree"


def main(argv):
    parser = argparse.ArgumentParser(description="SUBIN datasheet plots in doc/plots")
    parser.add_argument("--run", default="build/signoff/subin", help="signoff's output folder for signoff/subin.toml")
    parser.add_argument("--label", default="", help="footnote naming the run")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)} (all by default)")
    arguments = parser.parse_args(argv[1:])
    if unknown := [name for name in arguments.plots if name not in PLOTS]:
        parser.error(f"no plot {', '.join(unknown)}")

    try:
        tree = tree_label()
        run = Path(arguments.run)
        if not (ROOT / run / "spec").is_dir():
            raise PlotError(f"{run}: no spec folder, so not a run of signoff/subin.toml")
        context = {
            "run": ROOT / run,
            "tree": tree,
            "label": arguments.label or f"signoff run in {arguments.run}, {tree}",
        }

        # Every file is made in a scratch folder first, so that a failure leaves doc/plots as it was.
        with tempfile.TemporaryDirectory() as scratch:
            context["out"] = Path(scratch)
            for name in arguments.plots or PLOTS:
                PLOTS[name](context)
            made = sorted(context["out"].iterdir())
            for path in made:
                if path.stat().st_size > MAX_BYTES:
                    raise PlotError(f"{path.name}: {path.stat().st_size} bytes, more than {MAX_BYTES}")
            OUT.mkdir(parents=True, exist_ok=True)
            for path in made:
                shutil.copyfile(path, OUT / path.name)
                print(f"{(OUT / path.name).relative_to(ROOT)}: {path.stat().st_size} bytes")
    except (PlotError, tlp.TlpError, ValueError, OSError, ElementTree.ParseError, subprocess.TimeoutExpired) as error:
        print(f"make_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
