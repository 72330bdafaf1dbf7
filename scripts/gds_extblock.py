"""Add the EXTBlock layer that Magic leaves out of IHP SG13G2 poly resistors.

Magic writes rppd (and rsil, rhigh) as GatPoly, pSD, SalBlock and PolyRes, but
with no EXTBlock (111/0), so the kit's DRC and LVS decks see no resistor there.
In every cell of the GDS, each GatPoly shape that touches PolyRes (128/0) gets
EXTBlock around it, 0.18 um wider (rule Rppd.d), with gaps under 0.31 um
filled (EXTB.b), as the kit's KLayout PCells draw it. The file is rewritten in
place. It does not add the nSD (7/0) that an rhigh also lacks.

    python3 scripts/gds_extblock.py build/layout/CELL.gds
"""

import sys

import klayout.db as db

GATPOLY, POLYRES, EXTBLOCK = (5, 0), (128, 0), (111, 0)
ENCLOSURE_UM, SPACE_UM = 0.18, 0.31


def add_extblock(layout):
    """Add EXTBlock to every cell with a poly resistor; return how many cells got it."""
    poly, marker, block = (layout.layer(*pair) for pair in (GATPOLY, POLYRES, EXTBLOCK))
    grow, close = (round(um / layout.dbu) for um in (ENCLOSURE_UM, SPACE_UM / 2))
    changed = 0
    for cell in layout.each_cell():
        bodies = db.Region(cell.shapes(marker))
        if bodies.is_empty():
            continue
        resistors = db.Region(cell.shapes(poly)).merged().interacting(bodies)
        extra = (resistors + bodies).sized(grow).sized(close).sized(-close)
        cell.shapes(block).insert(extra.merged())
        changed += 1
    return changed


def main(path):
    layout = db.Layout()
    layout.read(path)
    changed = add_extblock(layout)
    layout.write(path)
    print(f"{path}: EXTBlock added in {changed} cell(s)")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    main(sys.argv[1])
