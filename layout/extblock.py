"""Add EXTBlock (111/0) around every rppd body in a GDS written by Magic, in place."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
# the kit's rppd PCell keeps EXTBlock 0.18 um outside the resistor's poly
MARGIN_UM = 0.18


def add_extblock(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    margin = int(round(MARGIN_UM / layout.dbu))
    bodies = 0
    for cell in layout.each_cell():
        marker = db.Region(cell.shapes(polyres))
        if marker.is_empty():
            continue
        resistor = db.Region(cell.shapes(poly)).interacting(marker) + marker
        cell.shapes(extblock).insert(resistor.merged().sized(margin))
        bodies += marker.count()
    if not bodies:
        raise SystemExit(f"{path}: no rppd body found")
    layout.write(path)
    print(f"{path}: EXTBlock added over {bodies} resistor bodies")


if __name__ == "__main__":
    add_extblock(sys.argv[1])
