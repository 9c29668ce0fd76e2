# ------------------------------------------------------------------------------
# extblock.py    adds EXTBlock over every rppd of a Magic GDS
# ------------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and without it the kit's
# extraction sees no resistor. Each cell that holds PolyRes (128/0) gets
# EXTBlock over its pSD (14/0), as the kit's PCell draws it.

import sys

import klayout.db as db

POLYRES = (128, 0)
PSD = (14, 0)
EXTBLOCK = (111, 0)


def main(path):
    layout = db.Layout()
    layout.read(path)
    polyres = layout.find_layer(*POLYRES)
    psd = layout.find_layer(*PSD)
    if polyres is None:
        print(f"extblock: {path} has no rppd")
        return 0
    if psd is None:
        sys.exit(f"extblock: {path} has PolyRes but no pSD")
    extblock = layout.layer(*EXTBLOCK)

    fixed = 0
    for cell in layout.each_cell():
        if cell.shapes(polyres).is_empty():
            continue
        region = db.Region(cell.shapes(psd)).merged()
        if region.is_empty():
            sys.exit(f"extblock: {cell.name} has PolyRes but no pSD")
        cell.shapes(extblock).insert(region)
        fixed += 1

    layout.write(path)
    print(f"extblock: {fixed} resistor cells in {path}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extblock.py LAYOUT.gds")
    sys.exit(main(sys.argv[1]))
