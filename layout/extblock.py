#!/usr/bin/env python3
# ==============================================================================
# extblock.py   adds EXTBlock over rppd resistors in a Magic GDS
# ==============================================================================
# Magic writes the rppd body without its EXTBlock layer (111/0), which the
# kit's DRC and LVS decks need to see the resistor. The layer is drawn as the
# resistor's body and contact heads grown by 0.18 um, the rule that Magic's
# own output style gives for it.
import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: extblock.py IN.gds OUT.gds")
    layout = db.Layout()
    layout.read(argv[1])
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))

    count = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(polyres))
        if bodies.is_empty():
            continue
        heads = db.Region(cell.shapes(poly)).interacting(bodies)
        cell.shapes(extblock).insert((heads + bodies).merged().sized(grow).merged())
        count += bodies.count()
    if count == 0:
        raise SystemExit(f"extblock: no rppd body (128/0) in {argv[1]}")
    layout.write(argv[2])
    print(f"extblock: {count} rppd bodies marked")


if __name__ == "__main__":
    main(sys.argv)
