import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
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
