"""Adds EXTBlock (111/0) over every poly resistor of a GDS written by Magic.

Magic's GDS output leaves this layer out, and without it the kit's decks see
no rppd. The recipe follows the kit's Magic output rules: the resistor body
with its contact heads, grown by 0.18 um.
"""
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    dbu = layout.dbu
    poly = layout.layer(*POLY)
    body = layout.layer(*POLYRES)
    block = layout.layer(*EXTBLOCK)
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(body))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        grown = (bodies + heads).merged().sized(round(GROW_UM / dbu))
        cell.shapes(block).insert(grown - db.Region(cell.shapes(block)))
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    main(sys.argv[1])
