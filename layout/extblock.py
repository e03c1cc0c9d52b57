"""Add EXTBlock over every rppd body of a GDS written by Magic."""

import sys

import klayout.db as kdb

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def add_extblock(source, target):
    layout = kdb.Layout()
    layout.read(source)
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(GROW_UM / layout.dbu))
    bodies = 0

    # Cover each resistor in its own cell, because the LVS deck matches it there
    for cell in layout.each_cell():
        res = kdb.Region(cell.shapes(polyres))
        if res.is_empty():
            continue
        poly = kdb.Region(cell.shapes(gatpoly)).interacting(res)
        body = (res + poly).merged().sized(grow)
        cell.shapes(extblock).insert(body)
        bodies += res.count()
        print(f"extblock: {cell.name}: {res.count()} resistor bodies")

    if bodies == 0:
        raise SystemExit(f"extblock: no rppd body in {source}")
    layout.write(target)
    print(f"extblock: wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: extblock.py IN.gds OUT.gds")
    add_extblock(sys.argv[1], sys.argv[2])
