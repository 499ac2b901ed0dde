"""Small layouts with known answers for measure/rules.py; the tests write them as GDS."""

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


def write(path, shapes, cell="case"):
    """shapes: (layer, (x1, y1, x2, y2) in um) in drawing order."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (x1, y1, x2, y2) in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def ptap(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2))]


# LU.b: name, shapes, largest distance in um
LATCHUP = {
    # tie at the left end: the far corner of the strip is 31 um away
    "strip_one_tie": (nplus(0, 0, 30, 1) + ptap(-2, 0, -1, 1), 31.0),
    # ties at both ends: the middle is 16 um from either
    "strip_two_ties": (nplus(0, 0, 30, 1) + ptap(-2, 0, -1, 1) + ptap(31, 0, 32, 1), 16.0),
    # diagonal: the far corner (13, 17) is sqrt(13^2 + 17^2) from the tie's corner
    "diagonal": (ptap(-1, -1, 0, 0) + nplus(12, 16, 13, 17), (13 ** 2 + 17 ** 2) ** 0.5),
    # inside an nwell N+ is no concern, and a pSD tap there is no tie
    "in_nwell": (ptap(-1, 0, 0, 1) + nplus(2, 0, 3, 1)
                 + [(NWELL, (50, -5, 90, 5))] + nplus(60, 0, 80, 1) + ptap(85, 0, 86, 1), 3.0),
    # two N+ areas, the far one drawn first
    "worst_first": (nplus(40, 0, 41, 1) + nplus(5, 0, 6, 1) + ptap(-1, 0, 0, 1), 41.0),
    "worst_last": (nplus(5, 0, 6, 1) + nplus(40, 0, 41, 1) + ptap(-1, 0, 0, 1), 41.0),
    # no tie at all
    "no_tie": (nplus(0, 0, 2, 1) + [(METAL1, (0, 0, 2, 1))], float("inf")),
    # within the limit: 19.5 um
    "inside_limit": (ptap(-1, 0, 0, 1) + nplus(2, 0, 19.5, 1), 19.5),
}


# Wide-metal space: name, shapes, {rule name: least space in um or None}
WIDE = {
    # a 0.5 um Metal2 line with a thin line 0.2 um away over 5 um
    "m2_close": ([(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.7, 5, 0.8))], {"Metal2 wide 0.39": 0.2}),
    "m2_clear": ([(METAL2, (0, 0, 5, 0.5)), (METAL2, (0, 0.8, 5, 0.9))], {"Metal2 wide 0.39": 0.3}),
    # a run of 0.8 um does not count
    "m2_short_run": ([(METAL2, (0, 0, 5, 0.5)), (METAL2, (1, 0.7, 1.8, 0.8))], {"Metal2 wide 0.39": float("inf")}),
    # 0.3 um lines are not wide on Metal2
    "m2_narrow": ([(METAL2, (0, 0, 5, 0.3)), (METAL2, (0, 0.5, 5, 0.8))], {"Metal2 wide 0.39": None}),
    # two 12 um plates 0.5 um apart: clear of 0.24 um, not of 0.6 um
    "m3_plates": ([(METAL3, (0, 0, 12, 12)), (METAL3, (12.5, 0, 24.5, 12))],
                  {"Metal3 wide 0.39": 0.5, "Metal3 wide 10": 0.5}),
    # two pairs on Metal1, the closer one drawn first, then last
    "m1_worst_first": ([(METAL1, (0, 0, 5, 0.4)), (METAL1, (0, 0.6, 5, 0.7)),
                        (METAL1, (10, 0, 15, 0.4)), (METAL1, (10, 0.65, 15, 0.75))],
                       {"Metal1 wide 0.3": 0.2}),
    "m1_worst_last": ([(METAL1, (10, 0, 15, 0.4)), (METAL1, (10, 0.65, 15, 0.75)),
                       (METAL1, (0, 0, 5, 0.4)), (METAL1, (0, 0.6, 5, 0.7))],
                      {"Metal1 wide 0.3": 0.2}),
    # TopMetal2: 6 um lines 4 um apart over 60 um, then 5.5 um apart
    "tm2_close": ([(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 16))], {"TopMetal2 wide 5": 4.0}),
    "tm2_clear": ([(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 11.5, 60, 17.5))], {"TopMetal2 wide 5": 5.5}),
}
