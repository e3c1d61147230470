"""Add the resistor marker layers that Magic leaves out of rppd and rhigh.

Magic writes both resistors without EXTBlock (111/0) and rhigh without nSD
(7/0). The kit's own cells put EXTBlock over the salicide block and, for
rhigh, nSD over the pSD of the body, so we copy those shapes in place.
"""
import sys

import klayout.db as db

SALBLOCK = (28, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)


def copy_layer(layout, cell, source, target):
    source_index = layout.find_layer(*source)
    if source_index is None:
        return 0
    target_index = layout.layer(*target)
    shapes = cell.shapes(source_index)
    for shape in shapes.each():
        cell.shapes(target_index).insert(shape)
    return shapes.size()


def main(path):
    layout = db.Layout()
    layout.read(path)
    marked = 0
    for cell in layout.each_cell():
        name = cell.name.lower()
        if name.startswith("rppd") or name.startswith("rhigh"):
            if not copy_layer(layout, cell, SALBLOCK, EXTBLOCK):
                sys.exit(f"{path}: resistor cell {cell.name} has no salicide block")
            marked += 1
        if name.startswith("rhigh"):
            copy_layer(layout, cell, PSD, NSD)
    layout.write(path)
    print(f"{path}: marker layers added to {marked} resistor cells")


if __name__ == "__main__":
    main(sys.argv[1])
