"""TopMetal2 space beside wide lines (the kit's rule TM2.bR), as the kit's deck
writes it but unshielded.

TM2.bR: where at least one TopMetal2 line is wider than 5.0 um and the
parallel run is more than 50.0 um, the space is at least 5.0 um. The kit's
deck (rule_decks/beol/5_25_topmetal2.drc) measures the separation of
TopMetal2 from its own part wider than 5.0 um, with KLayout's default
shielding. TopMetal2's edges lie on the wide part's, and shield pairs: in
KLayout 0.30 the deck's check misses a space between two wide lines and a
slot inside one polygon, and finds a wide line beside a separate narrow
one. Here the same separation is measured with shielding off.

    python3 layout/tm2_wide_space.py CELL.gds

prints each space found (once where it is found from both sides) and exits
1 if there is one, 2 if the file can't be read or has no single top cell.
A GDS with no TopMetal2 has no space to measure.
"""
import sys

import klayout.db as db

TOPMETAL2 = (134, 0)
WIDE = 5.0          # um, a line wider than this
SPACE = 5.0         # um, least space beside it
RUN = 50.0          # um, over a parallel run longer than this


def spaces(layout, cell):
    """[(x, y, space)] in um: the middle of each short space and its size."""
    dbu = layout.dbu
    um = lambda value: int(round(value / dbu))
    index = layout.find_layer(*TOPMETAL2)
    if index is None:
        return []
    metal = db.Region(cell.begin_shapes_rec(index)).merged()
    # a line wider than WIDE holds a WIDE square, which the opening keeps
    half = um(WIDE / 2.0)
    wide = metal.sized(-half).sized(half)
    # the deck's projection_limits(RUN + 0.001 um, nil): a run longer than RUN
    pairs = metal.separation_check(wide, um(SPACE), False, db.Metrics.Euclidian, None,
                                   um(RUN) + 1, None, False)
    # Where both lines are wide, the same pair is found from either side.
    found = {}
    for pair in pairs.each():
        box = pair.bbox()
        found[(box.left, box.bottom, box.right, box.top)] = pair.distance()
    return sorted(((left + right) / 2 * dbu, (bottom + top) / 2 * dbu, distance * dbu)
                  for (left, bottom, right, top), distance in found.items())


def main(argv):
    if len(argv) != 2:
        print("usage: python3 layout/tm2_wide_space.py CELL.gds", file=sys.stderr)
        return 2
    path = argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        print(f"{path}: can't be read: {problem}", file=sys.stderr)
        return 2
    tops = list(layout.top_cells())
    if len(tops) != 1:
        print(f"{path}: {len(tops)} top cells, where one is needed", file=sys.stderr)
        return 2
    found = spaces(layout, tops[0])
    for x, y, space in found:
        print(f"{path}: TM2.bR: space {space:.2f} um at ({x:.2f}, {y:.2f}), "
              f"beside a line wider than {WIDE} um over a run longer than {RUN} um, where {SPACE} um is the least")
    print(f"{path}: TM2.bR: {len(found)} space(s) under {SPACE} um")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
