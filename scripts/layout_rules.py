#!/usr/bin/env python3
"""SG13G2 latch-up tie distance (LU.b) and wide-metal spacing on a flattened GDS layout."""

import argparse
import math
import os
import sys

import klayout.db as db

# SG13G2 drawing layers (GDS layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0

# rule, layer, width above, parallel run above, minimum space (um)
WIDE_SPACING = (
    [("wide_metal", "Metal1", 0.3, 1.0, 0.22)]
    + [("wide_metal", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
    + [("wide_metal_10um", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
    + [("wide_metal", "TopMetal2", 5.0, 50.0, 5.0)]
)


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}), pick one with --top")
        top = tops[0]

    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")
    return layout, top


def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def disc(radius):
    # Vertices are truncated toward the centre, so the disc stays inside the true circle and
    # the reach errs short by at most 3 dbu.
    count = 256
    points = [db.Point(int(radius * math.cos(2 * math.pi * k / count)),
                       int(radius * math.sin(2 * math.pi * k / count))) for k in range(count)]
    return db.Polygon(points)


def latchup(layout, top):
    activ = flat(layout, top, "Activ")
    psd = flat(layout, top, "pSD")
    nwell = flat(layout, top, "NWell")
    cont = flat(layout, top, "Cont")

    n_active = activ - psd - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    # Grow the ties by a disc, not a square, and keep every N+ part left outside, so the far
    # corner of a large N+ area is judged and not only its nearest edge.
    reach = ties.minkowski_sum(disc(round(TIE_REACH / layout.dbu))).merged()
    return (n_active - reach).merged()


def wide_spacing(layout, top, layer, width, run, space):
    metal = flat(layout, top, layer)
    half = round(width / 2 / layout.dbu)
    wide = metal.sized(-half).sized(half)

    # Measure without shielding, because the wide part would shield its own copy on the metal
    # layer, then drop any gap that other metal fills.
    pairs = metal.separation_check(wide, round(space / layout.dbu), False, db.Metrics.Projection,
                                   None, round(run / layout.dbu) + 1, None, False)
    gaps = pairs.polygons()
    gaps.merged_semantics = False
    return gaps.not_overlapping(metal).merged()


def place(box, dbu):
    box = box.to_dtype(dbu)
    return f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f})"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell (default: the only one)")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    results = [("LU.b", latchup(layout, top))]
    for rule, layer, width, run, space in WIDE_SPACING:
        results.append((f"{rule}.{layer}", wide_spacing(layout, top, layer, width, run, space)))

    total = 0
    for name, markers in results:
        print(f"{name} violations = {markers.count()}")
        for polygon in markers.each():
            print(f"  at {place(polygon.bbox(), layout.dbu)} um")
        total += markers.count()
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
