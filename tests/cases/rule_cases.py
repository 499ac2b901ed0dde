"""Small layouts with known answers for measure/rules.py; the tests write them as GDS."""

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
PWELL_BLOCK = (46, 21)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOPMETAL2 = (134, 0)


# A drawn block always has Activ and Metal1. This corner piece gives every
# case both, inside an nwell far from the rest, so it changes no answer.
BASE = [(NWELL, (-300, -300, -290, -290)), (ACTIV, (-296, -296, -295, -295)),
        (METAL1, (-296, -296, -295.8, -295.8))]


def write(path, shapes, cell="case", base=True, format="GDS2"):
    """shapes: (layer, (x1, y1, x2, y2) in um) in drawing order."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, (x1, y1, x2, y2) in (BASE if base else []) + shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.DBox(x1, y1, x2, y2))
    options = db.SaveLayoutOptions()
    options.format = format
    layout.write(str(path), options)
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
    # N+ under PWell:block is not in the p-well, so only the near area counts
    "pwell_block_nplus": (ptap(-1, 0, 0, 1) + nplus(2, 0, 3, 1)
                          + [(PWELL_BLOCK, (30, -5, 60, 5))] + nplus(40, 0, 41, 1), 3.0),
    # a pSD tap under PWell:block ties nothing, so the far tie sets the distance
    "pwell_block_tie": (ptap(-31, 0, -30, 1) + [(PWELL_BLOCK, (-2, -5, 0.5, 5))]
                        + ptap(-1, 0, 0, 1) + nplus(2, 0, 3, 1), 33.0),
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
    # a 0.8 um pad on the end of a thin line, with a neighbour 0.21 um off
    # the whole line: the run beside the wide part is only 0.8 um
    "m1_short_pad": ([(METAL1, (0, 0, 10, 0.2)), (METAL1, (0, 0, 0.8, 0.8)), (METAL1, (0, -0.41, 10, -0.21))],
                     {"Metal1 wide 0.3": float("inf")}),
    # the same with a 1.5 um pad, whose run counts
    "m1_long_pad": ([(METAL1, (0, 0, 10, 0.2)), (METAL1, (0, 0, 1.5, 0.8)), (METAL1, (0, -0.41, 10, -0.21))],
                    {"Metal1 wide 0.3": 0.21}),
    # TopMetal2: 6 um lines 4 um apart over 60 um, then 5.5 um apart
    "tm2_close": ([(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 16))], {"TopMetal2 wide 5": 4.0}),
    "tm2_clear": ([(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 11.5, 60, 17.5))], {"TopMetal2 wide 5": 5.5}),
}
