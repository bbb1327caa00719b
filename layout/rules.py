#!/usr/bin/env python3
import argparse
import math
import sys

import klayout.db as db

# layer numbers from the IHP SG13G2 KLayout layer properties, the same as in
# the layer definitions of the kit's KLayout DRC deck
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# values of LU.b (section 7.2), M1.e and M1.f (5.16), Mn.e and Mn.f (5.17)
# and TM2.bR (5.25) of the IHP SG13G2 KLayout DRC deck
TIE_REACH = 20.0

# name, layer, layer under which no line counts as wide, then classes of
# (line wider than, parallel run above, space) in um
WIDE_SPACE = [
    ("metal1", (8, 0), None, [(0.3, 1.0, 0.22), (10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), None, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal3", (30, 0), None, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal4", (50, 0), None, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("metal5", (67, 0), None, [(0.39, 1.0, 0.24), (10.0, 10.0, 0.6)]),
    ("topmetal2", (134, 0), IND, [(5.0, 50.0, 5.0)]),
]

SHOWN = 5


class LayoutError(Exception):
    pass


def load(path, top=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None

    if top is None:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path} has {len(tops)} top cells, name one")
        return layout, tops[0]
    cell = layout.cell(top)
    if cell is None:
        raise LayoutError(f"{path} has no cell {top}")
    return layout, cell


def flat(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def disc(radius):
    # the vertices lie on the circle, so the reach falls short of the
    # radius by 1.5 nm at most between them
    steps = 256
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / steps)),
                                round(radius * math.sin(2 * math.pi * k / steps)))
                       for k in range(steps)])


def lu_b(layers, dbu):
    # substrate is everything outside NWell and PWell.block, as in the kit's
    # deck. The deck passes an N+ shape that touches the 20 um zone at all, so
    # a long strip can reach past it, whereas here every part of it is checked.
    wells = layers[NWELL] + layers[PWELL_BLOCK]
    nplus = layers[ACTIV] - layers[PSD] - layers[NSD_BLOCK] - wells
    ties = (layers[ACTIV] & layers[PSD]) - wells
    return (nplus - ties.minkowski_sum(disc(TIE_REACH / dbu))).merged()


def wide_space(metal, excluded, classes, dbu):
    markers = db.Region()
    for width, run, space in classes:
        half = round(width / dbu / 2)
        wide = (metal - excluded).sized(-half).sized(half)
        # shielding is off because each wide line's edges coincide with its
        # own edges on the metal, which would hide two wide lines side by side
        pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Projection,
                                       None, round(run / dbu) + 1, None, False)
        markers += pairs.polygons()
    return markers.merged()


def check(path, top=None):
    layout, cell = load(path, top)
    dbu = layout.dbu
    checked = [ACTIV, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK] + [row[1] for row in WIDE_SPACE]
    layers = {layer: flat(layout, cell, layer) for layer in checked}
    if all(region.is_empty() for region in layers.values()):
        raise LayoutError(f"cell {cell.name} in {path} has no shapes on the checked layers")

    found = {"lu_b": lu_b(layers, dbu)}
    for name, layer, excluded, classes in WIDE_SPACE:
        blocked = layers[excluded] if excluded else db.Region()
        found[f"{name}_wide_space"] = wide_space(layers[layer], blocked, classes, dbu)

    places = {}
    for rule, region in found.items():
        centers = [polygon.bbox().center() for polygon in region.each()]
        places[rule] = sorted((point.x * dbu, point.y * dbu) for point in centers)
    return places


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a flattened layout")
    parser.add_argument("gds")
    parser.add_argument("top", nargs="?")
    args = parser.parse_args()

    try:
        places = check(args.gds, args.top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for rule, points in places.items():
        print(f"{rule} = {len(points)}")
        for x, y in points[:SHOWN]:
            print(f"  at {x:.3f} {y:.3f} um")
        if len(points) > SHOWN:
            print(f"  and {len(points) - SHOWN} more")
    return 1 if any(places.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
