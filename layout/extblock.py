"""Add EXTBlock over every rppd body in the pump's GDS"""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
P_IMPLANT = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    # Find every resistor body and its implant
    bodies = db.Region(top.begin_shapes_rec(layout.layer(*POLY_RESISTOR)))
    implant = db.Region(top.begin_shapes_rec(layout.layer(*P_IMPLANT))).merged()
    if bodies.is_empty():
        sys.exit(f"{path}: no rppd body (128/0) found")

    # Cover each resistor's implant, contact heads included, as the kit's own cell does
    blocks = db.Region()
    for piece in implant.interacting(bodies).each():
        blocks.insert(piece.bbox())
    top.shapes(layout.layer(*EXTBLOCK)).insert(blocks.merged())
    layout.write(path)
    print(f"{path}: EXTBlock over {bodies.count()} rppd bodies")


if __name__ == "__main__":
    main(sys.argv[1])
