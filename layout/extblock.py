"""Add EXTBlock over every resistor body, and nSD over rhigh, in a GDS written by Magic."""

import sys

import klayout.db as kdb

POLYRES = (128, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18


def mark_resistors(layout):
    """Mark the resistor bodies of every cell in place and return their count.

    Magic writes rppd and rhigh alike, so rhigh is known by its cell name. The
    kit's rhigh PCell draws nSD wherever it draws pSD, and so is this step.
    """
    polyres = layout.layer(*POLYRES)
    gatpoly = layout.layer(*GATPOLY)
    psd = layout.layer(*PSD)
    nsd = layout.layer(*NSD)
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
        kind = "rppd"
        if cell.name.startswith("rhigh"):
            implant = kdb.Region(cell.shapes(psd))
            if implant.is_empty():
                raise ValueError(f"rhigh cell {cell.name} has no pSD to copy")
            cell.shapes(nsd).insert(implant)
            kind = "rhigh"
        bodies += res.count()
        print(f"extblock: {cell.name}: {res.count()} {kind} bodies")
    return bodies


def add_extblock(source, target, expect_resistors=True):
    layout = kdb.Layout()
    layout.read(source)
    bodies = mark_resistors(layout)
    if expect_resistors and bodies == 0:
        raise SystemExit(f"extblock: no resistor body in {source}")
    if not expect_resistors and bodies:
        raise SystemExit(f"extblock: {bodies} resistor bodies in {source}, which should have none")
    layout.write(target)
    print(f"extblock: wrote {target}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    expect = True
    if arguments[:1] == ["--no-resistors"]:
        expect = False
        arguments = arguments[1:]
    if len(arguments) != 2:
        raise SystemExit("usage: extblock.py [--no-resistors] IN.gds OUT.gds")
    add_extblock(arguments[0], arguments[1], expect)
