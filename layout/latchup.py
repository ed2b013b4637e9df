#!/usr/bin/env python3
"""Latch-up tie distance of the drawn blocks"""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
# The kit's rule LU.b (SG13G2 Layout Rules, section 7.2 Latch-up) holds every part of N+Activ
# outside NWell within 20 um of a substrate tie. The kit's KLayout deck passes a shape when any
# part of it reaches a grown tie, so a long finger beside a tie at one end only passes there.
# Here each tie grows by a disc inscribed in the circle, and any part of N+Activ left over fails.
LIMIT = 20.0            # um
RULE = "Max. space from each part of N+Activ outside NWell to a substrate tie is 20.0 um"
DISC_VERTICES = 256     # short of the circle by under 3 nm, with each vertex rounded inwards
RESOLUTION = 0.005      # um, the kit's drawing grid, to which the worst distance is searched

# Layers (layer, datatype) of the kit's layer map
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21)


class LayoutError(Exception):
    pass


def read_layers(path):
    """The substrate ties and the N+Activ outside NWell of one GDS, as regions in its database units."""
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no layout (run make layout first)")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, not one")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    activ, psd, nsd_block = region(ACTIV), region(PSD), region(NSD_BLOCK)
    pwell = db.Region(top.bbox()) - region(PWELL_BLOCK) - region(NWELL)
    ties = (activ & psd) & pwell
    nactiv = (activ - (psd + nsd_block)) & pwell
    return top.name, layout.dbu, ties, nactiv


def disc(radius, dbu):
    """A polygon inscribed in the circle of radius um: each vertex is rounded towards the centre."""
    steps = [2 * math.pi * k / DISC_VERTICES for k in range(DISC_VERTICES)]
    return db.Polygon([db.Point(int(radius / dbu * math.cos(a)), int(radius / dbu * math.sin(a))) for a in steps])


def uncovered(ties, nactiv, radius, dbu):
    """Parts of N+Activ farther than radius from every tie."""
    if ties.is_empty():
        return nactiv.dup()
    return nactiv - ties.minkowski_sum(disc(radius, dbu)).merged()


def worst_distance(ties, nactiv, dbu, limit=LIMIT):
    """Upper bound, to RESOLUTION, of the largest distance from a part of N+Activ to its nearest tie.

    None when there is no N+Activ, and infinity when some of it lies farther than twice the
    limit from every tie, or when there is no tie at all.
    """
    if nactiv.is_empty():
        return None
    low, high = 0.0, 2 * limit
    if not uncovered(ties, nactiv, high, dbu).is_empty():
        return math.inf
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if uncovered(ties, nactiv, middle, dbu).is_empty():
            high = middle
        else:
            low = middle
    return high


def check(path, limit=LIMIT):
    """(cell, number of ties, violations as (x, y) points in um, worst distance as worst_distance gives it).

    Each uncovered part is shown at its vertex farthest from the centre of its nearest tie.
    """
    name, dbu, ties, nactiv = read_layers(path)
    centres = [tie.bbox().center() for tie in ties.each()]
    points = []
    for polygon in uncovered(ties, nactiv, limit, dbu).each():
        far = max(polygon.each_point_hull(),
                  key=lambda p: min((p.distance(c) for c in centres), default=math.inf))
        points.append((round(far.x * dbu, 3), round(far.y * dbu, 3)))
    return name, len(centres), sorted(points), worst_distance(ties, nactiv, dbu, limit)


def main():
    parser = argparse.ArgumentParser(description="the latch-up tie distance of each part of N+Activ (LU.b)")
    parser.add_argument("cells", nargs="+", help="cell names, read from GDS/CELL.gds")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds"))
    arguments = parser.parse_args()
    failed = False
    print(f"latchup: LU.b, {RULE}")
    print(f"latchup: {'cell':<12} {'ties':>5} {'worst (um)':>11}  result")
    for cell in arguments.cells:
        try:
            name, ties, points, worst = check(Path(arguments.gds) / f"{cell}.gds")
        except LayoutError as error:
            print(f"latchup: {cell}: cannot be checked: {error}")
            failed = True
            continue
        if name != cell:
            print(f"latchup: {cell}: the GDS holds cell {name}")
            failed = True
            continue
        shown = ("no N+Activ" if worst is None else f"over {2 * LIMIT:g}" if math.isinf(worst)
                 else f"{worst:.3f}")
        result = "pass" if not points else f"FAIL, {len(points)} of '{RULE}' at " + ", ".join(
            f"({x}, {y})" for x, y in points)
        print(f"latchup: {cell:<12} {ties:>5} {shown:>11}  {result}")
        failed = failed or bool(points)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
