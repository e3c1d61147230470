import importlib.util
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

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
    header.write_text("* tt\n" + "".join(f".lib {kit / 'models' / lib}\n" for lib in KIT_LIBS) + ".temp 27\n")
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


def test_measure_against_vdd():
    shape = np.interp(TIME, [0, 5e-9, 15e-9, 115e-9, 125e-9, 200e-9], [0, 0, 1, 1, 0, 0])
    waves = waves_of(**{"padp": -3.0 * shape, "vdd": 0.0, "vss": -1.5 * shape, "xdut.linep": -2.5 * shape,
                        "xdut.vdd_a": -0.1 * shape, "xdut.vss_a": -1.6 * shape, "i(vtlp)": 1.01 * shape,
                        "ga": -2.5 * shape, "da": 0.0, "ba": -1.6 * shape})
    result = tlp.measure(waves, [DEVICE_A], "nd", strap_ohms=0.0)
    assert result.stress.volts == pytest.approx(2.5, abs=1e-9)
    assert result.amps == pytest.approx(1.01, abs=1e-9)
    assert (result.pad, result.line) == (pytest.approx(-3.0), pytest.approx(-2.5))
    assert result.rail == pytest.approx(1.5)
    assert result.rail_late == pytest.approx(1.5)
    with pytest.raises(tlp.TlpError):
        tlp.measure({name: values[:1000] for name, values in waves.items()}, [DEVICE_A], "nd")


def nd_waves(amps):
    shape = np.interp(TIME, [0, 5e-9, 15e-9, 115e-9, 125e-9, 200e-9], [0, 0, 1, 1, 0, 0])
    return waves_of(**{"padp": -3.0 * shape, "vdd": 0.0, "vss": -1.5 * shape, "xdut.linep": -2.5 * shape,
                       "xdut.vdd_a": -0.1 * shape, "xdut.vss_a": -1.6 * shape, "i(vtlp)": amps * shape,
                       "ga": -2.0 * shape, "da": 0.0, "ba": -1.6 * shape})


def test_strap_drop_in_ps_and_nd():
    # 2.0 V on the device, 1.2 A through 0.05 ohm of clamp strap: 2.06 V in ND, 2.0 V in PD
    nd = tlp.measure(nd_waves(1.2), [DEVICE_A], "nd", strap_ohms=0.05)
    assert nd.strap_volts == pytest.approx(0.06, abs=1e-9)
    assert nd.lv_stress == pytest.approx(2.06, abs=1e-9)
    pd = tlp.measure(nd_waves(1.2), [DEVICE_A], "pd", strap_ohms=0.05)
    assert pd.lv_stress == pytest.approx(2.0, abs=1e-9)
    assert "lv_stress_v = 2.0600" in tlp.report(nd)


def test_larger_strap_gives_larger_stress():
    low = tlp.measure(nd_waves(1.0), [DEVICE_A], "nd", strap_ohms=0.02)
    high = tlp.measure(nd_waves(1.0), [DEVICE_A], "nd", strap_ohms=0.2)
    assert high.lv_stress > low.lv_stress
    assert high.lv_stress - low.lv_stress == pytest.approx(0.18, abs=1e-9)


def late_waves(bump, at):
    waves = nd_waves(1.0)
    waves[bump] = waves[bump] + triangle(2.0 if bump == "vdd" else -4.0, at, half_width=2e-9)
    return waves


@pytest.mark.parametrize("bump, figure", [("ga", "stress"), ("vdd", "rail"), ("padp", "pad"), ("xdut.linep", "line")])
def test_late_peak_fails(bump, figure):
    # a bump larger than the plateau's value, 5 ns before the end of the 200 ns run
    with pytest.raises(tlp.TlpError, match="ends too soon"):
        tlp.measure(late_waves(bump, 195e-9), [DEVICE_A], "nd")
    # the same bump on the plateau is measured
    plain, early = (tlp.measure(waves, [DEVICE_A], "nd") for waves in (nd_waves(1.0), late_waves(bump, 100e-9)))
    value = {"stress": lambda result: result.stress.volts, "rail": lambda result: result.rail,
             "pad": lambda result: -result.pad, "line": lambda result: -result.line}[figure]
    assert value(early) == pytest.approx(value(plain) + (2.0 if bump == "vdd" else 4.0), abs=1e-9)


def test_late_peaks():
    time = np.linspace(0, 140e-9, 141)
    peaks = {"early": 125e-9, "edge": 130e-9, "late": 131e-9}
    assert tlp.late_peaks(time, peaks, tail=10e-9) == ["late"]


def test_run_outlasts_the_pulse():
    fall_end = tlp.DELAY + tlp.RISE + tlp.WIDTH + tlp.FALL
    assert tlp.STOP - tlp.TAIL >= fall_end + 5e-9
    text = tlp.deck("ps", 56.0, [DEVICE_A], "h.spice", "c.spice", "subin.sp", "out.raw")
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
    text = tlp.deck("nd", 55.0, [DEVICE_A], "h.spice", "c.spice", "subin.sp", "out.raw")
    assert "PULSE(0 -55 " in text
    assert "\nVREF VDD 0 0\n" in text
    assert "\nRFVSS VSS 0 1G\n" in text and "\nRFPADN PADN 0 1G\n" in text
    assert '.include "h.spice"' in text and '.include "c.spice"' in text
    assert "v(ga)" in text and "v(0)" not in text and "i(vtlp)" in text


def test_sizing_is_bounded(monkeypatch):
    calls = []

    def weak(mode, amplitude, devices, paths, folder, run):
        calls.append(amplitude)
        return tlp.Result(mode, tlp.Stress(1.0, "x", "bulk", 0.0), 0.5, 1.0, 1.0, 1.0, 1.0, dut_volts=30.0)

    monkeypatch.setattr(tlp, "simulate", weak)
    result = tlp.run_mode("ps", [DEVICE_A], (), Path("."))
    assert len(calls) == tlp.RUNS
    assert result.runs == tlp.RUNS and result.amps == 0.5
    assert calls[0] == pytest.approx(tlp.SOURCE_OHMS * tlp.TARGET_AMPS + tlp.FIRST_DUT_VOLTS["ps"])
    assert calls[1] == pytest.approx(tlp.SOURCE_OHMS * tlp.TARGET_AMPS + 30.0)


def test_main_needs_its_inputs(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert tlp.main() == 1
