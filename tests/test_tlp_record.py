import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
sys.path.insert(0, str(ROOT / "tests"))
import tlp_record  # noqa: E402
from test_datasheet_tables import tlp_log  # noqa: E402


def run_with(tmp_path, corners):
    for corner in corners:
        folder = tmp_path / "spec" / "tlp" / f"{corner}_tlp_amps_2.0"
        folder.mkdir(parents=True)
        tlp_log(folder, tlp_record.TLP_PULSES)
    return tmp_path


def test_record_of_both_corners(tmp_path):
    text, failed = tlp_record.note(run_with(tmp_path, ["tt", "ss_hot"]), "abc1234", [])
    assert not failed
    # lv_stress_v is 2.0 - 0.1 x the pulse's index, so PS on PADP is the worst at 2.0 V, 0.5 V from the limit
    assert "| tt | PS on PADP | 1.020 | 1.00 | 1.80 | 2.000 | +0.500 |" in text
    assert "| ss_hot | ND on PADN | 1.020 | 8.00 | 1.80 | 1.300 | +1.200 |" in text
    assert "Worst sg13_lv gate voltage: 2.000 V in PS on PADP at tt, +0.500 V from 2.5 V." in text
    assert "abc1234" in text and "no figures" not in text


def test_missing_corner_is_recorded_and_fails(tmp_path):
    text, failed = tlp_record.note(run_with(tmp_path, ["tt"]), "abc1234", ["tlp ss_hot: error"])
    assert failed
    assert "- ss_hot: no figures" in text and "tlp ss_hot: error" in text
    assert "| tt | NS on PADN |" in text


def test_garbled_log_is_recorded_and_fails(tmp_path):
    run = run_with(tmp_path, ["tt", "ss_hot"])
    log = run / "spec" / "tlp" / "ss_hot_tlp_amps_2.0" / "command.log"
    log.write_text(log.read_text().replace("ps_padn_vpad_plateau_v", "ps_padn_pad"))
    text, failed = tlp_record.note(run, "abc1234", [])
    assert failed and "- ss_hot: no figures" in text


def test_main_writes_the_note(tmp_path):
    note = tmp_path / "note.md"
    sys.argv = ["tlp_record.py", str(run_with(tmp_path / "run", ["tt", "ss_hot"])), "--note", str(note)]
    assert tlp_record.main() == 0
    assert note.read_text().startswith("# TLP at 2 A\n")
