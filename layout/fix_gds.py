"""Layers that Magic leaves out of the kit's poly resistors, added to the core's GDS."""
import sys

import klayout.db as db

PSD, NSD, POLY, POLYRES, EXTBLOCK = (14, 0), (7, 0), (5, 0), (128, 0), (111, 0)


def fix_gds(path):
    layout = db.Layout()
    layout.read(path)
    psd, nsd, poly, polyres, extblock = (layout.layer(*pair) for pair in (PSD, NSD, POLY, POLYRES, EXTBLOCK))
    fixed = 0
    for cell in layout.each_cell():
        if cell.name.startswith("rhigh"):
            # rhigh is nSD and pSD together, with EXTBlock over the same box
            region = db.Region(cell.shapes(psd))
            cell.shapes(nsd).insert(region)
            cell.shapes(extblock).insert(region)
            fixed += 1
        elif cell.name.startswith("rppd"):
            # EXTBlock 0.18 um beyond each bar, gaps under 0.31 um closed (EXTB.b)
            bodies = db.Region(cell.shapes(polyres))
            bars = db.Region(cell.shapes(poly)).interacting(bodies) + bodies
            cell.shapes(extblock).insert(bars.merged().sized(180).sized(160).sized(-160))
            fixed += 1
    layout.write(path)
    return fixed


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: fix_gds.py CORE.gds")
    count = fix_gds(sys.argv[1])
    if count == 0:
        sys.exit(f"error: {sys.argv[1]} has no rhigh or rppd cell, so it is not the drawn core")
    print(f"{sys.argv[1]}: resistor layers added in {count} cells")
