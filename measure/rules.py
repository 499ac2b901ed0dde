#!/usr/bin/env python3
"""Our own measurement of two SG13G2 rules on a drawn block: LU.b and the space beside wide metal."""

import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# GDS layers (SG13G2 Layout Rules, layer table)
ACTIV = (1, 0)
PSD = (14, 0)
NSD_BLOCK = (7, 21)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

GDS_HEADER = b"\x00\x06\x00\x02"
LU_B_UM = 20.0
DISC_POINTS = 256    # the disc is inscribed, so a distance reads at most 0.01 % high
RESOLUTION_UM = 0.001


@dataclass(frozen=True)
class WideRule:
    layer: str
    wider_um: float      # a line wider than this is wide
    run_um: float        # parallel run above this
    space_um: float      # least space beside it
    search_um: float     # pairs farther apart than this are not measured


# The specification's values, from the SG13G2 Layout Rules (M1.e, M1.f,
# Mn.e, Mn.f, TM2.bR)
WIDE_RULES = [WideRule("Metal1", 0.3, 1.0, 0.22, 2.0), WideRule("Metal1", 10.0, 10.0, 0.6, 2.0)]
for _name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [WideRule(_name, 0.39, 1.0, 0.24, 2.0), WideRule(_name, 10.0, 10.0, 0.6, 2.0)]
WIDE_RULES.append(WideRule("TopMetal2", 5.0, 50.0, 5.0, 10.0))


class RuleError(ValueError):
    """The layout cannot be read or measured."""


@dataclass
class Result:
    name: str
    value: float | None   # um; None where nothing of the kind is drawn
    limit: float
    worst_is_max: bool
    what: str

    @property
    def violated(self):
        if self.value is None:
            return False
        if self.worst_is_max:
            return self.value > self.limit
        return self.value < self.limit


def read_layout(path):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise RuleError(f"{path}: empty file")

    # KLayout reads CIF or OASIS whatever the file is called, and their
    # layers then carry no GDS numbers, so every rule would find nothing.
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise RuleError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as exc:
        raise RuleError(f"{path}: cannot read ({exc})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: the top cell {top.name} is empty")
    for name, pair in (("Activ", ACTIV), ("Metal1", METALS["Metal1"])):
        if region(layout, top, pair).is_empty():
            raise RuleError(f"{path}: no {name} ({pair[0]}/{pair[1]}) in {top.name}, so its layers are not the kit's")
    return layout, top


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius_dbu):
    points = [
        db.Point(round(radius_dbu * math.cos(2 * math.pi * k / DISC_POINTS)),
                 round(radius_dbu * math.sin(2 * math.pi * k / DISC_POINTS)))
        for k in range(DISC_POINTS)
    ]
    return db.Polygon(points)


def grown(taps, radius_dbu):
    out = db.Region()
    for polygon in taps.each():
        out.insert(polygon.minkowski_sum(disc(radius_dbu), False))
    return out.merged()


def farthest(areas, taps, dbu):
    """Largest distance from any point of areas to taps, by bisection on a grown disc."""
    if areas.is_empty():
        return None
    if taps.is_empty():
        return math.inf
    uncovered = areas - taps
    if uncovered.is_empty():
        return 0.0
    low = 0
    box = areas.bbox() + taps.bbox()
    high = int(math.hypot(box.width(), box.height())) + 1
    step = max(1, round(RESOLUTION_UM / dbu))
    while high - low > step:
        middle = (low + high) // 2
        if (uncovered - grown(taps, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu


def latchup(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    pwell = db.Region(top.bbox()) - region(layout, top, NWELL) - region(layout, top, PWELL_BLOCK)
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ptap = (activ & psd) & pwell
    distance = farthest(nplus, ptap, dbu)
    return Result("LU.b", distance, LU_B_UM, True,
                  "largest distance from N+ Activ outside NWell to a pSD tie")


def pair_distance(pair):
    first, second = pair.first, pair.second
    if first.intersects(second):
        return 0.0
    return min(
        segment_distance(point, other)
        for edge, other in ((first, second), (second, first))
        for point in (edge.p1, edge.p2)
    )


def segment_distance(point, edge):
    px, py = point.x, point.y
    ax, ay, bx, by = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    t = 0.0 if length == 0 else max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - (ax + t * dx), py - (ay + t * dy))


def wide_space(layout, top, rule):
    dbu = layout.dbu
    metal = region(layout, top, METALS[rule.layer])
    half = round(rule.wider_um / 2 / dbu)
    wide = metal.sized(-half).sized(half) & metal
    what = f"least space beside {rule.layer} wider than {rule.wider_um:g} um over a run above {rule.run_um:g} um"
    name = f"{rule.layer} wide {rule.wider_um:g}"
    if wide.is_empty():
        return Result(name, None, rule.space_um, False, what)
    # Edges of the wide parts against every metal edge, so the run is taken
    # on the wide part alone. A short wide pad on a long edge has only the
    # pad's length of run, and two wide plates facing each other still meet.
    wide_edges = wide.edges() & metal.edges()
    beside = list(wide_edges.separation_check(
        metal.edges(), round(rule.search_um / dbu), False, db.Edges.Euclidian, None,
        round(rule.run_um / dbu) + 1, None).each())
    if not beside:
        return Result(name, math.inf, rule.space_um, False, what)
    least = min(pair_distance(pair) for pair in beside)
    return Result(name, least * dbu, rule.space_um, False, what)


def measure(path):
    layout, top = read_layout(path)
    results = [latchup(layout, top)]
    results += [wide_space(layout, top, rule) for rule in WIDE_RULES]
    return results


def describe(result):
    if result.value is None:
        return f"{result.name}: none drawn ({result.what})"
    if math.isinf(result.value):
        shown = "inf"
    else:
        shown = f"{result.value:.3f}"
    bound = "at most" if result.worst_is_max else "at least"
    verdict = "VIOLATED" if result.violated else "ok"
    return f"{result.name}: {shown} um, {bound} {result.limit:g} um, {verdict} ({result.what})"


def main(argv):
    if not argv:
        print("usage: rules.py LAYOUT.gds ...", file=sys.stderr)
        return 2
    status = 0
    for path in argv:
        try:
            results = measure(path)
        except RuleError as exc:
            print(f"error: {exc}", file=sys.stderr)
            return 2
        print(f"== {path}")
        for result in results:
            print(describe(result))
            if result.violated:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
