import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "layout" / "tm2_wide_space.py"
TOPMETAL2, TOPMETAL1 = (134, 0), (126, 0)


def gds(tmp_path, rects, layer=TOPMETAL2, name="case.gds"):
    """A GDS with one top cell holding the rectangles (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    cell = layout.create_cell("top")
    index = layout.layer(*layer)
    for x1, y1, x2, y2 in rects:
        cell.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    path = tmp_path / name
    layout.write(str(path))
    return path


def check(path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def spaces(output):
    """[(space, x, y)] from the printed lines."""
    found = []
    for line in output.splitlines():
        if ": TM2.bR: space " in line:
            words = line.split(": TM2.bR: space ", 1)[1].split()
            x, y = words[3].strip("(),"), words[4].strip("(),")
            found.append((float(words[0]), float(x), float(y)))
    return found


def comb(gap):
    """Two 24 um teeth 100 um long on a spine at the right, gap um apart: one polygon."""
    return [(0, 0, 100, 24), (0, 24 + gap, 100, 48 + gap), (100, 0, 108, 48 + gap)]


def test_notch_inside_one_polygon_is_found(tmp_path):
    code, output = check(gds(tmp_path, comb(3.3)))
    assert code == 1
    # the slot runs from x 0 to the spine at 100, between y 24 and 27.3
    assert spaces(output) == [(pytest.approx(3.3), pytest.approx(50.0), pytest.approx(25.65))]


def test_known_space_and_its_double(tmp_path):
    # 2.5 um is found as 2.5 um; 10 um, twice the 5 um, passes
    code, output = check(gds(tmp_path, comb(2.5)))
    assert code == 1 and [space for space, _, _ in spaces(output)] == [pytest.approx(2.5)]
    code, output = check(gds(tmp_path, comb(10.0)))
    assert code == 0 and spaces(output) == []


def test_five_um_passes(tmp_path):
    code, output = check(gds(tmp_path, comb(5.0)))
    assert code == 0, output
    assert output.strip().endswith("TM2.bR: 0 space(s) under 5.0 um")


def test_separate_wide_lines(tmp_path):
    # two nets, each 24 um wide, 4 um apart over 200 um: found once
    code, output = check(gds(tmp_path, [(0, 0, 200, 24), (0, 28, 200, 52)]))
    assert code == 1
    assert spaces(output) == [(pytest.approx(4.0), pytest.approx(100.0), pytest.approx(26.0))]


@pytest.mark.parametrize("rects", [
    [(0, 0, 100, 24), (0, 27, 100, 31)],   # wide below, narrow above
    [(0, 0, 100, 4), (0, 7, 100, 31)],     # narrow below, wide above
])
def test_one_wide_line_is_enough_in_either_order(tmp_path, rects):
    code, output = check(gds(tmp_path, rects))
    assert code == 1
    assert [space for space, _, _ in spaces(output)] == [pytest.approx(3.0)]


def test_narrow_lines_and_short_runs_pass(tmp_path):
    # two 4 um lines 3 um apart over 100 um: neither is wide
    assert check(gds(tmp_path, [(0, 0, 100, 4), (0, 7, 100, 11)]))[0] == 0
    # two 24 um lines 3.3 um apart over 40 um: the run is short
    assert check(gds(tmp_path, [(0, 0, 40, 24), (0, 27.3, 40, 51.3)]))[0] == 0


def test_other_layers_are_not_read(tmp_path):
    code, output = check(gds(tmp_path, comb(3.3), layer=TOPMETAL1))
    assert code == 0 and spaces(output) == []


def test_missing_file_fails(tmp_path):
    code, output = check(tmp_path / "absent.gds")
    assert code == 2 and "can't be read" in output


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58this is not a stream file")
    code, output = check(path)
    assert code == 2 and "can't be read" in output


def test_two_top_cells_fail(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        cell = layout.create_cell(name)
        cell.shapes(layout.layer(*TOPMETAL2)).insert(db.DBox(0, 0, 10, 10))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, output = check(path)
    assert code == 2 and "2 top cells" in output


def test_planted_narrow_stripes_in_the_rail_clamp(tmp_path):
    """The rail clamp drawn from a copy of its scripts, with the stripes of
    tests/cases/clamp_stripes_narrow_gaps.patch, fails: six slots of 3.3 um
    and the 4.0 um between the nets."""
    magicrc = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    assert magicrc.is_file(), f"no kit's magicrc at {magicrc}"
    assert shutil.which("magic") and shutil.which("patch"), "magic and patch are needed"
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    patched = subprocess.run(["patch", "-p1", "-i", str(CASES / "clamp_stripes_narrow_gaps.patch")],
                             cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    build = tmp_path / "gds"
    build.mkdir()
    with open(build / "rail_clamp.log", "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "../layout/rail_clamp.tcl"],
                       cwd=build, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, timeout=600)
    assert (build / "rail_clamp.gds").is_file(), (build / "rail_clamp.log").read_text()[-2000:]
    code, output = check(build / "rail_clamp.gds")
    assert code == 1
    found = spaces(output)
    assert sorted(space for space, _, _ in found) == [pytest.approx(3.3)] * 6 + [pytest.approx(4.0)]
    # the slot between VSS stripes 1 and 2, from the left edge to the spine
    assert (pytest.approx(3.3), pytest.approx(107.85), pytest.approx(25.65)) in found
