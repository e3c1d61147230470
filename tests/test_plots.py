import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_plots", ROOT / "doc" / "plots" / "make_plots.py")
make_plots = importlib.util.module_from_spec(spec)
sys.modules["make_plots"] = make_plots
spec.loader.exec_module(make_plots)


# wrdata curves

def test_wrdata_read_back_exactly():
    scale, values = make_plots.read_wrdata(CASES / "plots_wrdata_known.txt")
    assert scale.tolist() == [1e7, 1.5e7, 2e7, 2.5e7]
    assert values.tolist() == [-36.6466887, -36.6255843, -36.5962116, -2.5]


@pytest.mark.parametrize("name", ["plots_wrdata_three_columns.txt", "plots_wrdata_nan.txt", "plots_wrdata_cut.txt"])
def test_garbled_wrdata_raises(name):
    with pytest.raises(make_plots.PlotError):
        make_plots.read_wrdata(CASES / name)


def test_missing_wrdata_raises(tmp_path):
    with pytest.raises(make_plots.PlotError, match="no such file"):
        make_plots.read_wrdata(tmp_path / "s11_curve.txt")


def test_empty_or_one_row_wrdata_raises(tmp_path):
    path = tmp_path / "ac_curve.txt"
    path.write_text("")
    with pytest.raises(make_plots.PlotError):
        make_plots.read_wrdata(path)
    path.write_text(" 1.00000000e+06  6.12765996e+00 \n")
    with pytest.raises(make_plots.PlotError):
        make_plots.read_wrdata(path)


def test_wrdata_with_a_falling_scale_raises(tmp_path):
    path = tmp_path / "ac_curve.txt"
    path.write_text(" 2.0e+06 6.1e+00 \n 1.0e+06 6.1e+00 \n")
    with pytest.raises(make_plots.PlotError, match="does not rise"):
        make_plots.read_wrdata(path)


# printed figures

def test_printed_figure():
    assert make_plots.printed(CASES / "plots_run.log", "bw_mhz") == 373.26670
    assert make_plots.printed(CASES / "plots_run.log", "bw_hz") == 3.732667e8


def test_absent_or_repeated_figure_raises(tmp_path):
    with pytest.raises(make_plots.PlotError):
        make_plots.printed(CASES / "plots_run.log", "s11_max_db")
    path = tmp_path / "run.log"
    path.write_text("bw_mhz = 300\nbw_mhz = 310\n")
    with pytest.raises(make_plots.PlotError):
        make_plots.printed(path, "bw_mhz")


# -3 dB point

def test_falling_edge_interpolates_linearly():
    frequency = np.array([1e6, 1e8, 2e8, 3e8, 4e8])
    gain_db = np.array([6.0, 6.5, 4.0, 2.0, 0.0])
    bandwidth, edge = make_plots.falling_edge(frequency, gain_db)
    assert edge == 3.0
    assert bandwidth == pytest.approx(2.5e8)


def test_gain_that_never_falls_raises():
    with pytest.raises(make_plots.PlotError):
        make_plots.falling_edge(np.array([1e6, 1e7, 1e8]), np.array([6.0, 5.0, 4.0]))


# tlp bench lines

def test_tlp_modes():
    modes = make_plots.tlp_modes(CASES / "plots_command.log")
    assert modes == {
        "ps": (2.0477, "xdut.xcore.x224", "bulk", 1),
        "pd": (0.5945, "xdut.xcore.x445", "source", 1),
        "ns": (0.8158, "xdut.xcore.x224", "bulk", 2),
        "nd": (2.0735, "xdut.xcore.x445", "source", 1),
        "ps_padn": (2.0512, "xdut.xcore.x230", "bulk", 1),
        "pd_padn": (0.5901, "xdut.xcore.x445", "source", 1),
        "ns_padn": (0.8203, "xdut.xcore.x230", "bulk", 1),
        "nd_padn": (2.0698, "xdut.xcore.x450", "source", 3),
    }


def test_tlp_log_without_a_mode_raises(tmp_path):
    with pytest.raises(make_plots.PlotError, match="modes"):
        make_plots.tlp_modes(CASES / "plots_command_no_nd.log")
    with pytest.raises(make_plots.PlotError, match="no such file"):
        make_plots.tlp_modes(tmp_path / "command.log")


# netlist source

@pytest.mark.parametrize("line, source", [("* subin_core, extracted by Magic", "extracted layout"),
                                          ("* subin_core", "schematic")])
def test_netlist_source(tmp_path, line, source):
    (tmp_path / "cells.spice").write_text(f"* The cells of bench s11\n{line}\n.subckt subin_core A B\n")
    assert make_plots.netlist_source(tmp_path) == source


def test_unknown_netlist_raises(tmp_path):
    (tmp_path / "cells.spice").write_text("* The cells of bench s11\n.subckt subin_core A B\n")
    with pytest.raises(make_plots.PlotError):
        make_plots.netlist_source(tmp_path)
