#!/usr/bin/env python3
import sys

import klayout.db as db

PSD = (14, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)

# Magic writes rppd with pSD and the resistor marker but no EXTBlock, which
# the kit's PCell draws over the same area as the resistor's pSD.


def main():
    if len(sys.argv) != 2:
        print("usage: extblock.py LAYOUT.gds", file=sys.stderr)
        return 2
    path = sys.argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"extblock: cannot read {path}: {error}", file=sys.stderr)
        return 2
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"extblock: {path} has {len(tops)} top cells", file=sys.stderr)
        return 2
    top = tops[0]
    psd = db.Region(top.begin_shapes_rec(layout.layer(*PSD))).merged()
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLYRES)))
    if bodies.is_empty():
        print(f"extblock: {path} has no resistor", file=sys.stderr)
        return 2
    block = psd.interacting(bodies)
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(path)
    print(f"extblock: {block.count()} areas over {bodies.count()} resistor bodies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
