#!/usr/bin/env python3
"""Writes the generated tables of doc/datasheet.md from a sign-off run of signoff/subin.toml."""

import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc" / "datasheet.md"
CONFIG = ROOT / "signoff" / "subin.toml"
LIMITS = ROOT / "signoff" / "subin.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
TLP_PULSES = ["ps", "pd", "ns", "nd", "ps_padn", "pd_padn", "ns_padn", "nd_padn"]

# rows of the project's own that the electrical table shows (the operating-point rows are summed up below it)
PROJECT_ROWS = ["model_bw", "model_defaults", "loop_gain", "bandwidth_ibias", "hd3_ibias", "hd3_swing_ibias", "gain_ibias",
                "pm_dm_ibias", "pm_cm_ibias", "startup_ibias", "offset_ocm", "sine_ocm", "sine_ocm_drift",
                "sine_ocm_ibias", "sine_ocm_drift_ibias", "booster_pm_dm", "booster_pm_cm",
                "booster_pm_dm_ibias", "booster_pm_cm_ibias", "peaking", "peaking_ibias", "ac_fold", "tlp_rail_peak"]

# where each bench's figure comes from
SOURCES = {
    "stability": "extracted leaves",
    "ramp": "extracted rail_clamp alone",
    "model": "model, fitted to extracted",
}
DEFAULT_SOURCE = "extracted core"

BLOCK = re.compile(r"(<!-- generated: (\w+) -->\n).*?(<!-- end generated -->)", re.S)


class TableError(Exception):
    pass


def read_rows():
    rows = []
    for path in (LIMITS, CONFIG):
        rows += tomllib.loads(path.read_text()).get("spec", [])
    named = {row["name"]: row for row in rows}
    wanted = [row["name"] for row in tomllib.loads(LIMITS.read_text())["spec"]] + PROJECT_ROWS
    if missing := [name for name in wanted if name not in named]:
        raise TableError(f"no row named {', '.join(missing)}")
    return [named[name] for name in wanted]


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    values = {}
    with open(path, newline="") as stream:
        for line in csv.DictReader(stream):
            try:
                values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
            except (KeyError, ValueError):
                raise TableError(f"{path}: garbled line {line}") from None
    return values


STRETCH_NOTE = re.compile(r"^stretch row (\S+), (met|missed|measured):")
STRETCH_STATUS = {"met": "met (stretch)", "missed": "missed (stretch)", "measured": "reported"}


def read_status(run):
    """Each row's verdict as signoff's report gives it: spec items, and the notes of stretch rows."""
    path = run / "report.json"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    try:
        spec = json.loads(path.read_text())["checks"]["spec"]
        status = {item["name"]: ("pending" if item["status"] != "pass" and item.get("pending") else
                                 "met" if item["status"] == "pass" else "missed") for item in spec["items"]}
        notes = spec.get("notes", [])
    except (ValueError, KeyError, TypeError):
        raise TableError(f"{path}: no spec check with items") from None
    for note in notes:
        if match := STRETCH_NOTE.match(note):
            status[match[1]] = STRETCH_STATUS[match[2]]
    return status


def number(value):
    if abs(value) >= 100:
        return f"{value:.1f}"
    if abs(value) >= 0.01:
        return f"{value:.3g}" if abs(value) < 1 else f"{value:.4g}"
    return f"{value:.2g}"


def limit(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) or "reported"


def worst(row, found):
    """The value nearest its limit, or the extreme on the limit's side."""
    if "min" in row and "max" in row:
        middle = (row["min"] + row["max"]) / 2
        return max(found, key=lambda pair: abs(pair[1] - middle))
    if "min" in row:
        return min(found, key=lambda pair: pair[1])
    if "max" in row:
        return max(found, key=lambda pair: pair[1])
    return max(found, key=lambda pair: abs(pair[1]))


def electrical(run):
    values, status = read_values(run), read_status(run)
    lines = ["| Row | What | Limit | Typical (tt) | Worst, where | Unit | Source | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for row in read_rows():
        name = row["name"]
        found = values.get(name)
        if not found:
            lines.append(f"| {name} | {row.get('about', '')} | {limit(row)} | | | {row.get('unit', '')} | | "
                         f"{status.get(name, 'not run')} |")
            continue
        where, value = worst(row, found)
        if "samples" in row or "sample" in where or "sigma" in where:
            typical_text = f"{number(min(v for _, v in found))} to {number(max(v for _, v in found))}"
        else:
            # the worst of several values at one place (the TLP modes), each at-variant on its own
            places = {}
            for place, found_value in found:
                if place == "tt" or place.startswith("tt "):
                    places.setdefault(place, []).append((place, found_value))
            typical_text = " / ".join(number(worst(row, group)[1]) for group in places.values())
        bench = row["figure"].split(".")[0]
        if name not in status:
            raise TableError(f"the report gives no status for {name}")
        judged = status[name]
        lines.append(f"| {name} | {row.get('about', '')} | {limit(row)} | {typical_text} | "
                     f"{number(value)}, {where} | {row.get('unit', '')} | {SOURCES.get(bench, DEFAULT_SOURCE)} | "
                     f"{judged} |")
    return "\n".join(lines)


def printed(path, name):
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text(errors="replace"))
    if len(found) != 1:
        raise TableError(f"{path}: {name} printed {len(found)} times")
    return float(found[0])


def command_log(run, bench, corner):
    path = run / "spec" / bench / corner / "command.log"
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    return path


def pulse_label(key):
    """A pulse of the tlp bench as the tables name it: ps as PS on PADP, ps_padn as PS on PADN."""
    mode, _, pad = key.partition("_")
    return f"{mode.upper()} on {(pad or 'padp').upper()}"


def tlp_blocks(path):
    """{pulse: {figure: value}, with the worst device's terminal as 'terminal'} from the tlp bench's command.log."""
    blocks, current = {}, {}
    for line in path.read_text(errors="replace").splitlines():
        if match := re.fullmatch(r"(\w+) = (\S+)", line.strip()):
            current[match[1]] = float(match[2])
        elif match := re.match(r"# (\w+) worst device \S+, gate to (\w+), ", line):
            key = match[1].lower()
            figures = {name.removeprefix(f"{key}_"): value for name, value in current.items()}
            wanted = ("lv_stress_v", "pulse_a", "rail_peak_v", "vpad_v", "vpad_plateau_v", "vline_v", "rail_v")
            if key in blocks or any(name not in figures for name in wanted):
                raise TableError(f"{path}: the lines of {match[1]} are out of order or incomplete")
            blocks[key] = {**figures, "terminal": match[2]}
            current = {}
    if list(blocks) != TLP_PULSES:
        raise TableError(f"{path}: the eight pulses are not all there ({', '.join(blocks) or 'none'})")
    return blocks


def tlp(run):
    lines = ["| Corner | Pulse | Current, plateau (A) | Pad, plateau (V) | Pad, extreme (V) | Line, extreme (V) | "
             "VDD to VSS at the amplifier, extreme (V) | Worst sg13_lv, extreme (V), terminal |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for key, figures in tlp_blocks(command_log(run, "tlp", corner)).items():
            lines.append(f"| {corner} | {pulse_label(key)} | {figures['pulse_a']:.3f} | "
                         f"{figures['vpad_plateau_v']:.2f} | {figures['vpad_v']:.2f} | {figures['vline_v']:.2f} | "
                         f"{figures['rail_v']:.2f} | {figures['lv_stress_v']:.2f}, gate to {figures['terminal']} |")
    return "\n".join(lines)


def model(run):
    lines = ["| Corner | Transistors (MHz) | Model (MHz) | Error (%) | Gain, transistors | Gain, model | gm (mS) | "
             "r_out (kohm) | Output limits (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        path = command_log(run, "model", corner)
        get = lambda name: printed(path, name)  # noqa: E731
        lines.append(f"| {corner} | {get('transistor_bw_mhz'):.1f} | {get('bw_mhz'):.1f} | {get('bw_error_pct'):.2f} | "
                     f"{get('transistor_gain'):.4f} | {get('gain'):.4f} | {get('gm_ms'):.2f} | "
                     f"{get('r_out_kohm'):.1f} | {get('out_low_v'):.3f} to {get('out_high_v'):.3f} |")
    return "\n".join(lines)


def fill(text, tables):
    names = set()

    def replace(match):
        name = match[2]
        if name not in tables:
            raise TableError(f"no table named {name}")
        names.add(name)
        return f"{match[1]}{tables[name]}\n{match[3]}"

    text = BLOCK.sub(replace, text)
    if missing := set(tables) - names:
        raise TableError(f"the datasheet has no place for {', '.join(sorted(missing))}")
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "subin")
    args = parser.parse_args()
    try:
        tables = {"electrical": electrical(args.run), "tlp": tlp(args.run), "model": model(args.run)}
        DATASHEET.write_text(fill(DATASHEET.read_text(), tables))
    except (TableError, OSError, KeyError, ValueError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
