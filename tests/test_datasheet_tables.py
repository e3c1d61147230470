import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "benches"))
import datasheet_tables as tables  # noqa: E402
from datasheet_tables import TableError  # noqa: E402


def test_worst_in_both_orders():
    at_least = {"min": 300}
    at_most = {"max": -12}
    window = {"min": 1.9, "max": 2.1}
    assert tables.worst(at_least, [("tt", 375.0), ("ss_hot", 306.0)]) == ("ss_hot", 306.0)
    assert tables.worst(at_least, [("ss_hot", 306.0), ("tt", 375.0)]) == ("ss_hot", 306.0)
    assert tables.worst(at_most, [("tt", -21.0), ("ss_hot", -17.5)]) == ("ss_hot", -17.5)
    assert tables.worst(at_most, [("ss_hot", -17.5), ("tt", -21.0)]) == ("ss_hot", -17.5)
    assert tables.worst(window, [("a", 2.03), ("b", 1.96)]) == ("b", 1.96)
    assert tables.worst(window, [("b", 1.96), ("a", 2.03)]) == ("b", 1.96)


def test_limit_text():
    assert tables.limit({"min": 1.9, "max": 2.1}) == "≥ 1.9 and ≤ 2.1"
    assert tables.limit({"max": -12}) == "≤ -12"
    assert tables.limit({}) == "reported"


def test_missing_and_garbled_runs_fail(tmp_path):
    with pytest.raises(TableError):
        tables.read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ns11,tt,minus twenty,dB,x\n")
    with pytest.raises(TableError):
        tables.read_values(tmp_path)
    with pytest.raises(TableError):
        tables.read_status(tmp_path)


def test_fill_needs_every_place():
    text = "a\n<!-- generated: tlp -->\nold\n<!-- end generated -->\nb\n"
    assert tables.fill(text, {"tlp": "| new |"}) == "a\n<!-- generated: tlp -->\n| new |\n<!-- end generated -->\nb\n"
    with pytest.raises(TableError):
        tables.fill(text, {"tlp": "x", "model": "y"})
    with pytest.raises(TableError):
        tables.fill(text, {"model": "y"})


def test_status_comes_from_the_report():
    status = tables.read_status(ROOT / "tests" / "cases" / "datasheet_run")
    assert status == {"bandwidth": "met", "loop_gain": "pending", "gain": "missed",
                      "cdm_gate": "met (stretch)", "cdm_current": "missed (stretch)", "offset": "reported"}


def test_report_without_spec_items_fails(tmp_path):
    (tmp_path / "report.json").write_text('{"checks": {"lock": {"status": "pass"}}}')
    with pytest.raises(TableError):
        tables.read_status(tmp_path)
    (tmp_path / "report.json").write_text('{"checks": {"spec": ')
    with pytest.raises(TableError):
        tables.read_status(tmp_path)


def tlp_log(tmp_path, pulses):
    """A command.log as benches/tlp.py prints it, with the pad's plateau voltage set to 1 + the pulse's index."""
    spec = importlib.util.spec_from_file_location("tlp", ROOT / "benches" / "tlp.py")
    tlp = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(tlp)
    reports = ["# 319 sg13_lv devices, plateau aimed at 1 A"]
    for index, key in enumerate(pulses):
        mode, _, pad = key.partition("_")
        result = tlp.Result(mode, tlp.Stress(2.0 - 0.1 * index, "xdut.xcore.x1", "bulk", 5e-8), 1.02, -4.0, 1.0 + index,
                            3.5, 1.8, 1.3, 1.7, 5.0, pad_name=pad or "padp", amplitude=56.0, runs=1)
        reports.append(tlp.report(result))
    path = tmp_path / "command.log"
    path.write_text("\n".join(reports) + "\n")
    return path


def test_tlp_blocks(tmp_path):
    blocks = tables.tlp_blocks(tlp_log(tmp_path, tables.TLP_PULSES))
    assert list(blocks) == tables.TLP_PULSES
    assert blocks["ps_padn"]["vpad_plateau_v"] == 5.0 and blocks["ps"]["vpad_plateau_v"] == 1.0
    assert blocks["nd_padn"]["lv_stress_v"] == pytest.approx(1.3)
    assert blocks["pd"]["vpad_v"] == -4.0 and blocks["pd"]["terminal"] == "bulk"


def test_tlp_blocks_need_every_pulse(tmp_path):
    with pytest.raises(TableError, match="eight pulses"):
        tables.tlp_blocks(tlp_log(tmp_path, tables.TLP_PULSES[:-1]))
    with pytest.raises(TableError, match="eight pulses"):
        tables.tlp_blocks(tlp_log(tmp_path, tables.TLP_PULSES[::-1]))
    path = tlp_log(tmp_path, tables.TLP_PULSES)
    path.write_text(path.read_text().replace("nd_padn_vline_v", "nd_padn_line"))
    with pytest.raises(TableError, match="incomplete"):
        tables.tlp_blocks(path)
