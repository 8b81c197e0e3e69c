"""Adds EXTBlock (111/0) over every rppd in a GDS that Magic wrote."""
import sys

import klayout.db as db

POLY = (5, 0)
POLY_RES = (128, 0)
SALICIDE_BLOCK = (28, 0)
P_IMPLANT = (14, 0)
N_IMPLANT = (7, 0)
EXT_BLOCK = (111, 0)
ENCLOSURE_UM = 0.18  # Rppd.d


# Magic's IHP output leaves EXTBlock off its poly resistors. Magic's own GDS
# reader, which LVS extracts with, then sees no rppd at all, and the kit's
# Rppd.d has no EXTBlock to measure, so DRC stays silent.
def main(source, target):
    layout = db.Layout()
    layout.read(source)

    def region(cell, pair):
        index = layout.find_layer(*pair)
        if index is None:
            return db.Region()
        return db.Region(cell.shapes(index))

    enclosure = round(ENCLOSURE_UM / layout.dbu)
    block_layer = layout.layer(*EXT_BLOCK)
    resistors = 0
    for cell in layout.each_cell():
        body = region(cell, POLY_RES) & region(cell, SALICIDE_BLOCK) & region(cell, P_IMPLANT)
        body -= region(cell, N_IMPLANT)
        if body.is_empty():
            continue
        poly = (region(cell, POLY) + region(cell, POLY_RES)).merged()
        block = poly.interacting(body).sized(enclosure)
        cell.shapes(block_layer).insert(block.merged())
        resistors += body.count()

    if resistors == 0:
        sys.exit(f"extblock: no rppd body in {source}")
    layout.write(target)
    print(f"extblock: {resistors} rppd bodies covered in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
