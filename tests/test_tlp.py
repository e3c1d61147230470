import importlib.util
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("tlp", ROOT / "benches" / "tlp.py")
tlp = importlib.util.module_from_spec(spec)
sys.modules["tlp"] = tlp
spec.loader.exec_module(tlp)

KIT_LIBS = ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ", "cornerCAP.lib cap_typ")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


def kit_folder(tmp_path):
    """A run folder with the kit's start-up file and a typical-corner header, as signoff lays them out."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (tmp_path / ".spiceinit").write_text("".join(f"osdi {kit / 'osdi' / name}\n" for name in OSDI))
    header = tmp_path / "header.spice"
    header.write_text("* tt\n" + "".join(f".lib {kit / 'models' / lib}\n" for lib in KIT_LIBS)
                      + f".include {kit / 'models' / 'sg13g2_bondpad.lib'}\n.temp 27\n")
    return header


def devices_of(tmp_path, top, cells):
    listing = tlp.flat_listing(kit_folder(tmp_path), CASES / cells, CASES / top, tmp_path)
    return {device.name: device for device in tlp.lv_devices(listing)}, listing


# device listing

def test_devices_from_listing():
    found = tlp.lv_devices((CASES / "tlp_listing.txt").read_text())
    assert found == [
        tlp.Device("xdut.xamp.xota.xm1p", "sg13_lv_nmos", "xdut.xamp.xota.fp", "xdut.xamp.sump", "xdut.xamp.xota.tail", "xdut.vss_a"),
        tlp.Device("xdut.xamp.xota.xmtp", "sg13_lv_pmos", "xdut.xamp.xota.fp", "xdut.xamp.xota.vbp", "xdut.vdd_a", "xdut.vdd_a"),
        tlp.Device("xdut.xcore.x12", "sg13_lv_nmos", "outp", "xdut.xcore.a_10_20#", "0", "xdut.vss_a"),
    ]


def test_listing_nodes():
    listing = (CASES / "tlp_listing.txt").read_text()
    assert tlp.has_node(listing, "xdut.vdd_a") and tlp.has_node(listing, "linep")
    assert not tlp.has_node(listing, "xdut.linep") and not tlp.has_node(listing, "xdut.vdd")


def test_listing_without_lv_fails():
    with pytest.raises(tlp.TlpError):
        tlp.lv_devices("   512 : n.xdut.xesdpp.xmn.nsg13_hv_nmos padp vss vss vss xdut.xesdpp.xmn:sg13g2_hv_nmos_psp\n")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's models")
def test_hierarchical_names(tmp_path):
    found, listing = devices_of(tmp_path, "tlp_hier_top.sp", "tlp_hier_cells.sp")
    assert found == {
        "xdut.xs.xp.xm1": tlp.Device("xdut.xs.xp.xm1", "sg13_lv_nmos", "xdut.xs.mid", "xdut.linep", "xdut.xs.xp.tail", "xdut.vss_a"),
        "xdut.xs.xp.xm2": tlp.Device("xdut.xs.xp.xm2", "sg13_lv_nmos", "xdut.xs.xp.out2", "xdut.linen", "xdut.xs.xp.tail", "xdut.vss_a"),
        "xdut.xs.xp.xmp": tlp.Device("xdut.xs.xp.xmp", "sg13_lv_pmos", "xdut.xs.mid", "xdut.xs.xp.out2", "xdut.vdd_a", "xdut.vdd_a"),
        "xdut.xs.xm3": tlp.Device("xdut.xs.xm3", "sg13_lv_nmos", "outp", "xdut.xs.mid", "0", "xdut.vss_a"),
        "xdut.xm4": tlp.Device("xdut.xm4", "sg13_lv_pmos", "outn", "vocm", "gref", "xdut.vss_a"),
    }
    assert tlp.has_node(listing, "xdut.linep")


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's models")
def test_flat_extracted_cell(tmp_path):
    found, _ = devices_of(tmp_path, "tlp_flat_top.sp", "tlp_flat_ota.sp")
    assert found == {
        "xdut.xota.x0": tlp.Device("xdut.xota.x0", "sg13_lv_nmos", "xdut.xota.a_10_20#", "xdut.linep", "xdut.xota.tail", "xdut.vss_a"),
        "xdut.xota.x1": tlp.Device("xdut.xota.x1", "sg13_lv_nmos", "outp", "xdut.linen", "xdut.xota.tail", "xdut.vss_a"),
        "xdut.xota.x2": tlp.Device("xdut.xota.x2", "sg13_lv_nmos", "xdut.xota.tail", "xdut.xota.x1_bias", "xdut.vss_a", "xdut.vss_a"),
        "xdut.xota.x3": tlp.Device("xdut.xota.x3", "sg13_lv_pmos", "xdut.xota.a_10_20#", "xdut.xota.a_10_20#", "xdut.vdd_a", "xdut.vdd_a"),
    }


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's models")
@pytest.mark.parametrize("name", ["tlp_garbled.sp", "tlp_unknown.sp", "tlp_no_lv.sp"])
def test_bad_netlist_fails(tmp_path, name):
    with pytest.raises(tlp.TlpError):
        devices_of(tmp_path, name, "tlp_hier_cells.sp")


# measurement

TIME = np.linspace(0, 200e-9, 2001)


def triangle(peak, at, half_width=20e-9):
    return peak * np.clip(1 - np.abs(TIME - at) / half_width, 0, None)


def waves_of(**nodes):
    return {"time": TIME, **{name: np.asarray(values, dtype=float) + 0 * TIME for name, values in nodes.items()}}


DEVICE_A = tlp.Device("xdut.xa", "sg13_lv_nmos", "da", "ga", "0", "ba")
DEVICE_B = tlp.Device("xdut.xb", "sg13_lv_pmos", "db", "gb", "sb", "bb")


def test_peak_of_negative_gate():
    # gate falls to -2.0 V while the drain sits at +0.4 V: 2.4 V gate to drain
    waves = waves_of(ga=triangle(-2.0, 40e-9), da=0.4, ba=0.0)
    stress = tlp.gate_stress(waves, DEVICE_A)
    assert stress.volts == pytest.approx(2.4, abs=1e-9)
    assert stress.terminal == "drain"
    assert stress.time == pytest.approx(40e-9, abs=1e-12)


def test_peak_to_bulk():
    waves = waves_of(gb=1.2, db=1.0, sb=1.1, bb=triangle(-0.9, 100e-9))
    stress = tlp.gate_stress(waves, DEVICE_B)
    assert stress.volts == pytest.approx(2.1, abs=1e-9)
    assert stress.terminal == "bulk"


@pytest.mark.parametrize("larger", ["a", "b"])
def test_worst_device_either_order(larger):
    low, high = 1.5, 2.3
    waves = waves_of(ga=triangle(-(high if larger == "a" else low), 50e-9), da=0, ba=0,
                     gb=triangle(high if larger == "b" else low, 70e-9), db=0, sb=0, bb=0)
    stresses = [tlp.gate_stress(waves, device) for device in (DEVICE_A, DEVICE_B)]
    for order in (stresses, stresses[::-1]):
        worst = tlp.worst_stress(order)
        assert worst.device == f"xdut.x{larger}"
        assert worst.volts == pytest.approx(high, abs=1e-9)


def test_missing_vector_fails():
    waves = waves_of(ga=1.0, da=0.0)
    with pytest.raises(tlp.TlpError):
        tlp.gate_stress(waves, DEVICE_A)


def test_no_device_fails():
    with pytest.raises(tlp.TlpError):
        tlp.worst_stress([])


def test_plateau_current():
    # -1.25 A from 15 to 115 ns with 10 ns edges, a 0.1 A ripple that averages out in the window
    shape = np.interp(TIME, [0, 5e-9, 15e-9, 115e-9, 125e-9, 200e-9], [0, 0, 1, 1, 0, 0])
    ripple = 0.1 * np.sin(2 * np.pi * (TIME - tlp.WINDOW[0]) / (tlp.WINDOW[1] - tlp.WINDOW[0]))
    current = -1.25 * shape + ripple * (shape == 1)
    assert tlp.plateau_current(TIME, current, *tlp.WINDOW) == pytest.approx(1.25, rel=1e-3)
    with pytest.raises(tlp.TlpError):
        tlp.plateau_current(TIME, current, 300e-9, 400e-9)


@pytest.mark.parametrize("values, expected", [([-3.0, 2.0], -3.0), ([3.0, -2.0], 3.0)])
def test_extreme_keeps_sign(values, expected):
    assert tlp.extreme(np.array(values)) == expected


AMP_VDD, AMP_VSS = tlp.SUPPLY, tlp.GROUND
CLAMP_VDD, CLAMP_VSS = tlp.CLAMP_SUPPLY, tlp.CLAMP_GROUND


def nd_waves(amps, pad="padp"):
    shape = np.interp(TIME, [0, 5e-9, 15e-9, 115e-9, 125e-9, 200e-9], [0, 0, 1, 1, 0, 0])
    return waves_of(**{pad: -3.0 * shape, "vdd": 0.0, "vss": -1.5 * shape, tlp.line_node(pad): -2.5 * shape,
                       AMP_VDD: -0.1 * shape, AMP_VSS: -1.6 * shape, CLAMP_VDD: -0.05 * shape,
                       CLAMP_VSS: -1.45 * shape, "i(vtlp)": amps * shape,
                       "ga": -2.0 * shape, "da": 0.0, "ba": -1.6 * shape})


def test_measure_against_vdd():
    waves = nd_waves(1.01)
    waves["ga"] = 1.25 * waves["ga"]
    result = tlp.measure(waves, [DEVICE_A], "nd")
    assert result.stress.volts == pytest.approx(2.5, abs=1e-9)
    assert result.amps == pytest.approx(1.01, abs=1e-9)
    assert (result.pad, result.line) == (pytest.approx(-3.0), pytest.approx(-2.5))
    assert result.pad_plateau == pytest.approx(-3.0)
    # the amplifier's rail, not the clamp's
    assert result.rail == pytest.approx(1.5) and result.rail_peak == pytest.approx(1.5)
    assert result.clamp == pytest.approx(1.4)
    assert result.rail_late == pytest.approx(1.5)
    with pytest.raises(tlp.TlpError):
        tlp.measure({name: values[:1000] for name, values in waves.items()}, [DEVICE_A], "nd")


def test_measure_on_padn():
    result = tlp.measure(nd_waves(1.0, "padn"), [DEVICE_A], "nd", "padn")
    assert (result.pad, result.line) == (pytest.approx(-3.0), pytest.approx(-2.5))
    assert result.key == "nd_padn"
    assert "\nnd_padn_vpad_v = -3.0000\n" in tlp.report(result)
    with pytest.raises(tlp.TlpError):
        tlp.measure(nd_waves(1.0, "padn"), [DEVICE_A], "nd", "padp")


def test_rail_peak_is_the_magnitude():
    waves = nd_waves(1.0)
    waves[AMP_VDD], waves[AMP_VSS] = waves[AMP_VSS], waves[AMP_VDD]
    result = tlp.measure(waves, [DEVICE_A], "nd")
    assert result.rail == pytest.approx(-1.5) and result.rail_peak == pytest.approx(1.5)
    assert "\nrail_peak_v = 1.5000\n" in tlp.report(result)


def late_waves(bump, at):
    waves = nd_waves(1.0)
    waves[bump] = waves[bump] + triangle(2.0 if bump == AMP_VDD else -4.0, at, half_width=2e-9)
    return waves


@pytest.mark.parametrize("bump, figure", [("ga", "stress"), (AMP_VDD, "rail"), ("padp", "pad"), ("xdut.linep", "line")])
def test_late_peak_fails(bump, figure):
    # a bump larger than the plateau's value, 5 ns before the end of the 200 ns run
    with pytest.raises(tlp.TlpError, match="ends too soon"):
        tlp.measure(late_waves(bump, 195e-9), [DEVICE_A], "nd")
    # the same bump on the plateau is measured
    plain, early = (tlp.measure(waves, [DEVICE_A], "nd") for waves in (nd_waves(1.0), late_waves(bump, 100e-9)))
    value = {"stress": lambda result: result.stress.volts, "rail": lambda result: result.rail,
             "pad": lambda result: -result.pad, "line": lambda result: -result.line}[figure]
    assert value(early) == pytest.approx(value(plain) + (2.0 if bump == AMP_VDD else 4.0), abs=1e-9)


def test_late_peaks():
    time = np.linspace(0, 140e-9, 141)
    peaks = {"early": 125e-9, "edge": 130e-9, "late": 131e-9}
    assert tlp.late_peaks(time, peaks, tail=10e-9) == ["late"]


def test_run_outlasts_the_pulse():
    fall_end = tlp.DELAY + tlp.RISE + tlp.WIDTH + tlp.FALL
    assert tlp.STOP - tlp.TAIL >= fall_end + 5e-9
    text = tlp.deck("ps", "padp", 56.0, [DEVICE_A], "h.spice", "c.spice", "subin.sp", "out.raw")
    assert "\n.tran 1e-10 1.4e-07 0 2e-09\n" in text


def test_read_raw():
    waves = tlp.read_raw(CASES / "tlp_small_raw.txt")
    assert sorted(waves) == ["i(vtlp)", "time", "xdut.linep"]
    assert list(waves["xdut.linep"]) == [0.0, 2.5, -1.25]
    assert list(waves["i(vtlp)"]) == [0.0, -0.5, -1.0]


@pytest.mark.parametrize("name", ["tlp_empty_raw.txt", "tlp_garbled_raw.txt", "tlp_truncated_raw.txt", "tlp_absent_raw.txt"])
def test_bad_raw_fails(name):
    with pytest.raises(tlp.TlpError):
        tlp.read_raw(CASES / name)


# decks and sizing

def test_deck_polarity_and_reference():
    text = tlp.deck("nd", "padp", 55.0, [DEVICE_A], "h.spice", "c.spice", "subin.sp", "out.raw")
    assert "PULSE(0 -55 " in text and "\nRTLP SRC PADP 50\n" in text
    assert "\nVREF VDD 0 0\n" in text
    assert "\nRFVSS VSS 0 1G\n" in text and "\nRFPADN PADN 0 1G\n" in text and "RFPADP" not in text
    assert '.include "h.spice"' in text and '.include "c.spice"' in text
    assert "v(ga)" in text and "v(0)" not in text and "i(vtlp)" in text
    assert f"v({tlp.SUPPLY})" in text and f"v({tlp.CLAMP_GROUND})" in text


def test_deck_on_padn():
    text = tlp.deck("ps", "padn", 56.0, [DEVICE_A], "h.spice", "c.spice", "subin.sp", "out.raw")
    assert "PULSE(0 56 " in text and "\nRTLP SRC PADN 50\n" in text
    assert "\nRFPADP PADP 0 1G\n" in text and "RFPADN" not in text
    assert "v(padn)" in text and "v(xdut.linen)" in text and "v(xdut.linep)" not in text


def test_every_mode_on_both_pads(monkeypatch):
    runs = []

    def record(mode, pad, devices, paths, folder, goal):
        runs.append((mode, pad))
        raise tlp.TlpError("stop")

    monkeypatch.setattr(tlp, "run_mode", record)
    assert [(mode, pad) for pad in tlp.PADS for mode in tlp.MODES] == [
        ("ps", "padp"), ("pd", "padp"), ("ns", "padp"), ("nd", "padp"),
        ("ps", "padn"), ("pd", "padn"), ("ns", "padn"), ("nd", "padn")]


@pytest.mark.parametrize("goal", [1.0, 2.0])
def test_sizing_is_bounded(monkeypatch, goal):
    calls = []

    def weak(mode, pad, amplitude, devices, paths, folder, run):
        calls.append(amplitude)
        return tlp.Result(mode, tlp.Stress(1.0, "x", "bulk", 0.0), 0.5, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, dut_volts=30.0)

    monkeypatch.setattr(tlp, "simulate", weak)
    result = tlp.run_mode("ps", "padp", [DEVICE_A], (), Path("."), goal)
    assert len(calls) == tlp.RUNS
    assert result.runs == tlp.RUNS and result.amps == 0.5
    assert calls[0] == pytest.approx(tlp.SOURCE_OHMS * tlp.TARGET * goal + tlp.FIRST_DUT_VOLTS["ps"])
    assert calls[1] == pytest.approx(tlp.SOURCE_OHMS * tlp.TARGET * goal + 30.0)


@pytest.mark.parametrize("goal", [1.0, 2.0])
def test_sizing_stops_in_the_window(monkeypatch, goal):
    calls = []

    def near(mode, pad, amplitude, devices, paths, folder, run):
        calls.append(amplitude)
        amps = 1.03 * goal if run == 2 else 0.9 * goal
        return tlp.Result(mode, tlp.Stress(1.0, "x", "bulk", 0.0), amps, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, dut_volts=6.0)

    monkeypatch.setattr(tlp, "simulate", near)
    result = tlp.run_mode("nd", "padn", [DEVICE_A], (), Path("."), goal)
    assert len(calls) == 2 and result.runs == 2 and result.amps == pytest.approx(1.03 * goal)


@pytest.mark.parametrize("text, amps", [("", 1.0), ("2", 2.0), ("2.04", 2.04)])
def test_plateau_goal(monkeypatch, text, amps):
    monkeypatch.setenv("SIGNOFF_TLP_AMPS", text)
    assert tlp.plateau_goal() == amps


@pytest.mark.parametrize("text", ["two", "2 A", "0", "50"])
def test_bad_plateau_goal_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_TLP_AMPS", text)
    with pytest.raises(tlp.TlpError):
        tlp.plateau_goal()


# path resistance

def wrapped_lines(name, path=tlp.PATH):
    text = tlp.wrap_core((CASES / name).read_text(), path)
    body = text.split(".subckt subin_core", 1)[1].split(".ends", 1)[0]
    return {line.split()[0]: line.split() for line in body.splitlines()[1:] if line and not line.startswith("*")}


def test_flat_core_on_block_rails():
    lines = wrapped_lines("tlp_path_core.sp")
    # two equal MP fingers on PADP, one of them written with a continuation line, become one with m=2
    assert lines["X0"][1:6] == ["path_padp_node_p", "path_padp_vdd", "path_padp_vdd", "path_padp_vdd", "sg13_hv_pmos"]
    assert lines["X0"][-1] == "m=2" and "X2" not in lines
    # X1 has its drain and source the other way round, so it stays apart
    assert lines["X1"][1:5] == ["path_padp_vdd", "path_padp_vdd", "path_padp_node_p", "path_padp_vdd"]
    # MN's fingers have a drain node of their own
    assert lines["X3"][1:5] == ["path_padp_node_n", "path_padp_vss", "path_padp_vss", "path_padp_vss"]
    assert lines["X9"][1:5] == ["path_linen_node_n", "path_linen_vss", "path_linen_vss", "path_linen_vss"]
    assert lines["X10"][1:5] == ["path_clamp_vdd", "xclamp_gate", "path_clamp_vss", "path_clamp_vss"]
    assert lines["X13"][1:4] == ["path_clamp_vdd", "xclamp_trig", "path_clamp_vss"]
    # the amplifier: gate clamps, lv devices and the input resistors keep the line node
    assert lines["X16"][1:5] == ["sump", "path_amp_vdd", "path_amp_vdd", "path_amp_vdd"]
    assert lines["X17"][1:5] == ["OUTP", "sump", "path_amp_vss", "path_amp_vss"]
    assert lines["X19"][1:4] == ["sump", "LINEP", "path_amp_vss"]
    # wiring: a pad's to its stage's rail, the rails' own stay on the ports
    assert lines["Cw0"][1:3] == ["PADP", "path_padp_vss"]
    assert lines["Cw1"][1:3] == ["VDD", "VSS"]
    assert lines["Cw2"][1:3] == ["xclamp_gate", "path_clamp_vdd"]
    assert lines["Cw4"][1:3] == ["LINEN", "path_linen_vdd"]
    resistors = [words for name, words in lines.items() if name.startswith("RPATH")]
    assert len(resistors) == len(tlp.PATH)
    assert ["RPATH0", *tlp.PATH[0][:2]] == resistors[0][:3]
    assert float(resistors[0][3]) == pytest.approx(tlp.PATH[0][2])


def test_hierarchical_core_on_block_rails():
    lines = wrapped_lines("tlp_path_hier.sp")
    assert lines["XESDPP"][1:5] == ["PADP", "path_padp_vdd", "path_padp_vss", "esd_pad"]
    assert lines["XESDLN"][1:5] == ["LINEN", "path_linen_vdd", "path_linen_vss", "esd_line"]
    assert lines["XTERM"][1:5] == ["LINEP", "LINEN", "path_amp_vss", "termination"]
    assert lines["XCLAMP"][1:4] == ["path_clamp_vdd", "path_clamp_vss", "rail_clamp"]
    # a stage drawn as one instance keeps its node on the port; the leaf's own devices are left alone
    text = tlp.wrap_core((CASES / "tlp_path_hier.sp").read_text())
    assert "XMP PAD VDD VDD VDD sg13_hv_pmos w=5u l=0.4u ng=2 m=100" in text


def test_path_must_reach_every_block():
    short = tuple(segment for segment in tlp.PATH if segment[0] != "path_clamp_vss")
    with pytest.raises(tlp.TlpError, match="path_clamp_vss"):
        tlp.wrap_core((CASES / "tlp_path_core.sp").read_text(), short)
    island = short + (("path_clamp_vss", "path_island", 0.1),)
    with pytest.raises(tlp.TlpError, match="reaches none"):
        tlp.wrap_core((CASES / "tlp_path_core.sp").read_text(), island)
    zero = tuple((a, b, 0.0 if a == "path_amp_vdd" else r) for a, b, r in tlp.PATH)
    with pytest.raises(tlp.TlpError, match="0.0 ohm"):
        tlp.wrap_core((CASES / "tlp_path_core.sp").read_text(), zero)


@pytest.mark.parametrize("change", ["no core", "two cores", "no clamp", "no ends", "control line", "odd element"])
def test_bad_core_fails(change):
    text = (CASES / "tlp_path_core.sp").read_text()
    text = {
        "no core": text.replace("subin_core", "other_core"),
        "two cores": text + text,
        "no clamp": "\n".join(line for line in text.splitlines() if "xclamp" not in line),
        "no ends": text.replace(".ends subin_core", ""),
        "control line": text.replace("Cw0 ", ".param a=1\nCw0 "),
        "odd element": text.replace("Cw0 PADP VSS 1e-15", "D1 PADP VSS dmodel"),
    }[change]
    with pytest.raises(tlp.TlpError):
        tlp.wrap_core(text)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's models")
def test_larger_path_gives_larger_pad_and_stress(tmp_path):
    # ND on the small core at a fixed 20 V pulse, once with the path as drawn and once four times larger
    header = kit_folder(tmp_path)
    results = []
    for scale in (1.0, 4.0):
        folder = tmp_path / f"scale{scale:g}"
        folder.mkdir()
        (folder / ".spiceinit").write_text((tmp_path / ".spiceinit").read_text())
        path = tuple((a, b, ohms * scale) for a, b, ohms in tlp.PATH)
        wrapped = folder / "tlp_core.spice"
        wrapped.write_text(tlp.wrap_core((CASES / "tlp_path_core.sp").read_text(), path))
        top = (ROOT / tlp.TOP).resolve()
        devices = tlp.lv_devices(tlp.flat_listing(header, wrapped, top, folder))
        results.append(tlp.simulate("nd", "padp", 20.0, devices, (header, wrapped, top), folder, 1))
    low, high = results
    print(f"pad {low.pad_plateau:.4f} and {high.pad_plateau:.4f} V, stress {low.lv_stress:.4f} and {high.lv_stress:.4f} V")
    assert 0.2 < low.amps < 0.5
    assert high.pad_plateau < low.pad_plateau - 0.2
    assert high.lv_stress > low.lv_stress + 0.03


def test_main_needs_its_inputs(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert tlp.main() == 1


def test_stage_path_segments():
    segments = tlp.stage_path("linep", 0.0, 1.0, 0.5, 0.7, 0.4, [("path_vdd_bus_left", 0.01), ("VDD", 0.04)], [("VSS", 0.1)])
    assert segments == [
        ("LINEP", "path_linep_node_p", 1.0), ("LINEP", "path_linep_node_n", 0.5),
        ("path_linep_vdd", "path_linep_vdd_plate", 0.7), ("path_linep_vss", "path_linep_vss_plate", 0.4),
        ("path_linep_vdd_plate", "path_vdd_bus_left", 0.01), ("path_vdd_bus_left", "VDD", 0.04),
        ("path_linep_vss_plate", "VSS", 0.1)]
    with_lead = tlp.stage_path("padn", 0.02, 1.0, 0.5, 0.7, 0.4, [("VDD", 0.004)], [("VSS", 0.006)])
    assert with_lead[:3] == [("PADN", "path_padn_plate", 0.02), ("path_padn_plate", "path_padn_node_p", 1.0),
                             ("path_padn_plate", "path_padn_node_n", 0.5)]
