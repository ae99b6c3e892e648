import math
import os
import sys

import klayout.db as db

# layer numbers of the kit
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH = 20.0

# name, layer, line width above which the rule holds, parallel run above which it
# holds, least space, all in um
SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


def read(path):
    if not os.path.isfile(path):
        raise SystemExit(f"rules: no layout {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise SystemExit(f"rules: {path} is not a readable layout: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"rules: {path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merged_semantics = True
    return shapes.merged()


def untied_nplus(layout, cell):
    """N+ active outside a well that lies more than 20 um from every substrate tie."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    # a polygon inside the circle of 20 um, so the reach is never overstated
    sides = 64
    radius = db.CplxTrans(layout.dbu).inverted() * TIE_REACH * math.cos(math.pi / sides)
    circle = db.Polygon([db.Point(int(radius * math.cos(2 * math.pi * k / sides)),
                                  int(radius * math.sin(2 * math.pi * k / sides)))
                         for k in range(sides)])
    reach = db.Region()
    for polygon in ties.each():
        reach.insert(polygon.minkowski_sum(circle, False))
    return nplus - reach.merged(), nplus.count()


def spacing_violations(layout, cell, layer, width, run, space):
    """Spaces below `space` beside parts of a metal wider than `width`, over runs above `run`."""
    metal = region(layout, cell, METALS[layer])
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0
    pairs = metal.separation_check(wide, int(round(space / layout.dbu)), False, db.Metrics.Euclidian,
                                   None, int(round(run / layout.dbu)) + 1, None)
    return pairs.count()


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: rules.py LAYOUT.gds")
    layout, cell = read(arguments[0])
    failures = 0

    untied, count = untied_nplus(layout, cell)
    print(f"LU.b: {untied.count()} N+ areas of {count} reach past {TIE_REACH:g} um from a substrate tie")
    for box in list(untied.each())[:10]:
        print(f"  untied N+ at {box.bbox().to_dtype(layout.dbu)}")
    failures += untied.count()

    for name, layer, width, run, space in SPACING:
        found = spacing_violations(layout, cell, layer, width, run, space)
        print(f"{name}: {found} spaces below {space:g} um beside {layer} wider than {width:g} um over runs above {run:g} um")
        failures += found

    print(f"rules = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
