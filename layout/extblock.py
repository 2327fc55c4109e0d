"""Resistor EXTBlock for Magic's GDS."""

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue

        # Cover each resistor's poly, heads included, as Magic's own output rule would
        heads = db.Region(cell.shapes(poly)).interacting(body)
        cover = (body + heads).merged().sized(grow)
        cell.shapes(extblock).insert(cover)
        print(f"extblock: {cell.name}: {cover.count()} shape(s)")
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
