"""Adds the EXTBlock (111/0) that Magic leaves off its rppd resistors, then writes the GDS."""

import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

# The kit's rule Rppd.d asks for 0.18 um of EXTBlock around the poly, and EXTB.b for 0.31 um
# between EXTBlock shapes, so neighbouring units share one merged shape.
ENCLOSURE_UM = 0.18
MERGE_UM = 0.16


def add_extblock(source, target):
    layout = db.Layout()
    layout.read(source)
    if len(layout.top_cells()) != 1:
        raise SystemExit(f"{source}: expected exactly one top cell")
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer)))

    # Magic writes the body on PolyRes and only the heads on GatPoly, as the deck's GatPoly_res joins them
    poly = (region(GATPOLY) + region(POLYRES)).merged()
    bodies = poly & region(PSD) & region(SALBLOCK)
    if bodies.is_empty():
        raise SystemExit(f"{source}: no rppd body found, nothing to mark")
    resistors = poly.interacting(bodies)

    grow = round(ENCLOSURE_UM / layout.dbu)
    merge = round(MERGE_UM / layout.dbu)
    block = resistors.sized(grow).sized(merge).sized(-merge)
    if not region(EXTBLOCK).is_empty():
        raise SystemExit(f"{source}: already holds EXTBlock shapes")
    top.shapes(layout.layer(*EXTBLOCK)).insert(block)
    layout.write(target)
    print(f"{target}: EXTBlock over {bodies.count()} rppd bodies in {block.count()} shapes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py SOURCE.gds TARGET.gds")
    add_extblock(sys.argv[1], sys.argv[2])
