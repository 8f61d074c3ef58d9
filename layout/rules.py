#!/usr/bin/env python3
"""Latch-up tie distance and wide-metal spacing of SG13G2, measured on one cell of a GDS."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layer and datatype, from the layer table of "SG13G2 Layout Rules" (chapter 2)
ACTIV = (1, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL = (46, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

TIE_REACH = 20.0
DISK_VERTICES = 512
PLACES_SHOWN = 3


@dataclass(frozen=True)
class Spacing:
    rule: str
    name: str
    layer: tuple
    width: float
    run: float
    space: float


# "SG13G2 Layout Rules", sections 5.16, 5.17 and 5.25
SPACINGS = [
    Spacing("M1.e", "Metal1", METAL1, 0.3, 1.0, 0.22),
    Spacing("M1.f", "Metal1", METAL1, 10.0, 10.0, 0.6),
    *(Spacing(f"M{level}.e", f"Metal{level}", layer, 0.39, 1.0, 0.24)
      for level, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))),
    *(Spacing(f"M{level}.f", f"Metal{level}", layer, 10.0, 10.0, 0.6)
      for level, layer in ((2, METAL2), (3, METAL3), (4, METAL4), (5, METAL5))),
    # the rules exempt IND regions, but we check them too because the core draws no inductor
    Spacing("TM2.bR", "TopMetal2", TOPMETAL2, 5.0, 50.0, 5.0),
]


@dataclass
class Result:
    rule: str
    description: str
    places: list
    checked: str


class InputError(Exception):
    pass


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"no GDS file {path}")

    # KLayout guesses the format from the content, so a stray text file could be read as
    # some other format; a GDS stream always opens with a 6-byte HEADER record
    with path.open("rb") as stream:
        head = stream.read(4)
    if head != b"\x00\x06\x00\x02":
        raise InputError(f"{path} is not a GDS file (no HEADER record at its start)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InputError(f"{path} is not a readable GDS file: {str(error).strip()}") from None

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise InputError(f"{path} holds no cells")
        if len(tops) > 1:
            names = ", ".join(top.name for top in tops[:4]) + (", ..." if len(tops) > 4 else "")
            raise InputError(f"{path} has {len(tops)} top cells ({names}), so --cell is needed")
        cell = tops[0]

    if cell.bbox().empty():
        raise InputError(f"cell {cell.name} of {path} is empty")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    # merged here because an AND with a single box passes overlapping shapes through unmerged
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius, vertices=DISK_VERTICES):
    # with 512 vertices the reach stays within about one database unit of the radius
    return [(round(radius * math.cos(2 * math.pi * k / vertices)),
             round(radius * math.sin(2 * math.pi * k / vertices)))
            for k in range(vertices)]


def lowest_first(points):
    start = min(range(len(points)), key=lambda k: (points[k][1], points[k][0]))
    return points[start:] + points[:start]


def counterclockwise(points):
    area = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    return points if area > 0 else points[::-1]


def convex_sum(first, second):
    # KLayout's own minkowski_sum takes tens of milliseconds a tie, so we merge the edge
    # sequences of the two convex polygons by angle instead
    a = lowest_first(counterclockwise(first))
    b = lowest_first(counterclockwise(second))
    a += a[:2]
    b += b[:2]
    i = j = 0
    points = []
    while i < len(a) - 2 or j < len(b) - 2:
        points.append(db.Point(a[i][0] + b[j][0], a[i][1] + b[j][1]))
        cross = ((a[i + 1][0] - a[i][0]) * (b[j + 1][1] - b[j][1])
                 - (a[i + 1][1] - a[i][1]) * (b[j + 1][0] - b[j][0]))
        if cross >= 0 and i < len(a) - 2:
            i += 1
        if cross <= 0 and j < len(b) - 2:
            j += 1
    return db.Polygon(points)


def center(box, dbu):
    return ((box.left + box.right) / 2 * dbu, (box.bottom + box.top) / 2 * dbu)


def tie_distance(layout, cell):
    dbu = layout.dbu
    frame = db.Region(cell.bbox())

    def layer(pair):
        return shapes(layout, cell, pair)

    # derived layers of "SG13G2 Layout Rules", section 4.2:
    #   PWell = NOT (NWell OR PWell:block) OR PWell:drawing
    #   nSD   = NOT (pSD OR nSD:block) OR nSD:drawing
    #   N+Activ = Activ AND nSD, substrate tie = Activ AND pSD, both taken inside PWell
    # so Activ with no implant drawn is N+, and Activ under nSD:block alone is neither
    pwell = (frame - (layer(NWELL) | layer(PWELL_BLOCK))) | layer(PWELL)
    nsd = (frame - (layer(PSD) | layer(NSD_BLOCK))) | layer(NSD)
    activ = layer(ACTIV)
    n_active = activ & nsd & pwell
    ties = activ & layer(PSD) & pwell

    # distance is Euclidean, so each convex piece of a tie grows by a disk
    circle = disk(round(TIE_REACH / dbu))
    reach = db.Region([convex_sum([(point.x, point.y) for point in piece.each_point_hull()], circle)
                       for piece in ties.decompose_convex_to_region().each()])
    far = n_active - reach

    places = sorted(center(polygon.bbox(), dbu) for polygon in far.each())
    return Result("LU.b", f"N+ active farther than {TIE_REACH:g} um from a substrate tie", places,
                  f"{n_active.count()} N+ areas, {ties.count()} ties")


def spacing(layout, cell, rule):
    dbu = layout.dbu
    metal = shapes(layout, cell, rule.layer)

    # opening by half the width leaves the parts wider than the rule's width
    half = round(rule.width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    narrow = metal - wide

    # A check of the metal against its own wide part lets the coincident edges shield real
    # violations, so wide parts are checked among themselves and against the narrow rest.
    # Projection metrics measure only where the edges face each other.
    space = round(rule.space / dbu)
    run = round(rule.run / dbu) + 1
    pairs = wide.space_check(space, metrics=db.Metrics.Projection, min_projection=run)
    pairs += narrow.separation_check(wide, space, metrics=db.Metrics.Projection, min_projection=run,
                                     zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)
    places = sorted(center(pair.bbox(), dbu) for pair in pairs.each())

    description = (f"{rule.name} closer than {rule.space:g} um to a line wider than {rule.width:g} um "
                   f"over a run above {rule.run:g} um")
    return Result(rule.rule, description, places, f"{wide.count()} wide parts")


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    results = [tie_distance(layout, cell)]
    results += [spacing(layout, cell, rule) for rule in SPACINGS]
    return cell.name, results


def report(result):
    count = len(result.places)
    noun = "violation " if count == 1 else "violations"
    line = f"{result.rule:7} {count:3} {noun}  {result.description} ({result.checked})"
    if count:
        shown = " ".join(f"({x:.3f}, {y:.3f})" for x, y in result.places[:PLACES_SHOWN])
        more = f" and {count - PLACES_SHOWN} more" if count > PLACES_SHOWN else ""
        line += f" at {shown}{more}"
    return line


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of SG13G2.")
    parser.add_argument("gds", help="GDS file")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    arguments = parser.parse_args(argv)

    try:
        cell_name, results = check(arguments.gds, arguments.cell)
    except InputError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    for result in results:
        print(report(result))

    total = sum(len(result.places) for result in results)
    if total:
        noun = "violation" if total == 1 else "violations"
        print(f"RULES FAIL: {total} {noun} in {cell_name} of {arguments.gds}")
        return 1
    print(f"RULES PASS: {cell_name} of {arguments.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
