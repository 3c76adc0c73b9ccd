"""Add EXTBlock (111/0) over every rppd body of a GDS, which Magic leaves out: extblock.py GDS

The kit's decks take a poly resistor without that layer for poly wiring. The
layer covers the resistor mark (128/0) and the poly it touches, grown by 0.18 um.
Needs KLayout's Python module.
"""
import sys

import klayout.db as db


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
    mark = db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
    block = (poly.interacting(mark) + mark).merged().sized(int(round(0.18 / layout.dbu))).merged()
    top.shapes(layout.layer(111, 0)).insert(block)
    layout.write(path)
    print(f"extblock: {block.count()} shapes on 111/0 in {top.name}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__.splitlines()[0])
    main(sys.argv[1])
