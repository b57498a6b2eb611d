"""Add the EXTBlock layer (111/0) over every rppd cell of a GDS written by Magic."""
import sys

import klayout.db as db

GATPOLY = (5, 0)
POLYRES = (128, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def main(path):
    layout = db.Layout()
    layout.read(path)
    poly = [layout.find_layer(*spec) for spec in (GATPOLY, POLYRES)]
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd"):
            continue
        body = db.Region()
        for index in poly:
            if index is not None:
                body.insert(cell.shapes(index))
        if body.is_empty():
            sys.exit(f"{path}: rppd cell {cell.name} has no poly")
        cell.shapes(extblock).insert(body.bbox().enlarged(grow, grow))
        count += 1
    layout.write(path)
    print(f"EXTBlock added to {count} rppd cells")


if __name__ == "__main__":
    main(sys.argv[1])
