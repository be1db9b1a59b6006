#!/usr/bin/env python3
# Substrate tie reach of N+ active (LU.b)
import math
import os
import sys

import klayout.db as db

LIMIT = 20.0        # um, LU.b of the kit's layout rules
RESOLUTION = 0.01   # um
SIDES = 128         # the reach polygon lies inside the true circle, so a figure is never too small

ACTIV, NSD_BLOCK, PSD, NWELL, PWELL_BLOCK = (1, 0), (7, 21), (14, 0), (31, 0), (46, 21)


class LayoutError(Exception):
    pass


def regions(path):
    """N+ active in the substrate and the substrate ties, as the kit's deck derives them."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: unreadable GDS ({error})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells, expected one")
    top = tops[0]

    def shapes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        region = db.Region(top.begin_shapes_rec(index))
        return region.transformed(db.ICplxTrans(layout.dbu / 0.001))

    activ, psd = shapes(ACTIV), shapes(PSD)
    substrate = db.Region(top.dbbox().to_itype(0.001)) - shapes(PWELL_BLOCK) - shapes(NWELL)
    n_active = (activ - psd - shapes(NSD_BLOCK)) & substrate
    ties = (activ & psd) & substrate
    return top.name, n_active.merged(), ties.merged()


def beyond(n_active, ties, distance):
    """The parts of n_active farther than distance from every tie."""
    radius = distance * 1000.0
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / SIDES)),
                       round(radius * math.sin(2 * math.pi * k / SIDES))) for k in range(SIDES)]
    reach = ties.minkowski_sum(db.Polygon(points)) + ties if distance > 0 else ties
    return n_active - reach


def reach(path):
    """Cell name, the farthest any N+ active lies from a tie, and where; None for the place when met."""
    name, n_active, ties = regions(path)
    if n_active.is_empty():
        raise LayoutError(f"{path}: no N+ active in the substrate")
    if ties.is_empty():
        raise LayoutError(f"{path}: no substrate tie")

    # Bisect on the distance until the farthest part is found
    low = 0.0
    high = (n_active.bbox() + ties.bbox()).to_dtype(0.001).perimeter()
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if beyond(n_active, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = beyond(n_active, ties, low).bbox().to_dtype(0.001)
    return name, high, worst.center()


def main(paths):
    if not paths:
        print("usage: tie_reach.py GDS [GDS ...]", file=sys.stderr)
        return 2
    missed = 0
    for path in paths:
        try:
            name, farthest, where = reach(path)
        except LayoutError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        verdict = "met" if farthest <= LIMIT else "MISSED"
        print(f"{name}: N+ active at most {farthest:.2f} um from a substrate tie, at ({where.x:.2f}, {where.y:.2f}), "
              f"limit {LIMIT:.1f} um (LU.b): {verdict}")
        missed += farthest > LIMIT
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
