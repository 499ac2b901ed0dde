"""Adds EXTBlock (111/0) over every rppd in a GDS written by Magic, in place.

Magic's GDS output leaves the layer off, and without it the kit's rules and
LVS see no resistor. The block grows the resistor's poly by 0.18 um, as the
kit's own PCell does.

    python3 flow/extblock.py build/layout/ota.gds
"""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py GDS")
    path = sys.argv[1]
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)

    grow = int(round(0.18 / layout.dbu))
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        resistors = db.Region(cell.shapes(poly)).interacting(bodies) + bodies
        cell.shapes(extblock).insert(resistors.merged().sized(grow))

    layout.write(path)


if __name__ == "__main__":
    main()
