"""Add the resistor implant layers that Magic leaves out of IHP SG13G2 GDS.

Usage: python3 layout/fix_gds.py IN.gds OUT.gds

Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so the kit's
DRC and Magic's own GDS reader no longer see a resistor. We redraw them as the
kit's PCells do: pSD over the resistor's body and heads grown by 0.18 um, EXTBlock over
that pSD and the SalBlock of the body, and for rhigh an nSD identical to its pSD.
The pSD is redrawn too because Magic leaves it out of a resistor cell that it
writes as part of a larger hierarchy.
"""

import sys

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NSD = (7, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)

ADDED = {"rppd": [PSD, EXTBLOCK], "rhigh": [PSD, EXTBLOCK, NSD]}
IMPLANT_GROW_NM = 180


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*layer)))


def fix_resistor(layout, cell, kind):
    body = region(layout, cell, POLYRES)
    grow = round(IMPLANT_GROW_NM * 1e-3 / layout.dbu)
    heads = region(layout, cell, GATPOLY).interacting(body)
    implant = (body + heads).merged().sized(grow).merged()
    salicide_block = region(layout, cell, SALBLOCK).interacting(body)
    wanted = {PSD: implant, EXTBLOCK: (implant + salicide_block).merged(), NSD: implant}
    for layer in ADDED[kind]:
        missing = wanted[layer] - region(layout, cell, layer)
        cell.shapes(layout.layer(*layer)).insert(missing)


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    polyres = layout.find_layer(*POLYRES)
    fixed = 0
    for cell in layout.each_cell():
        if polyres is None or cell.shapes(polyres).is_empty():
            continue
        kind = cell.name.split("_")[0]
        if kind not in ADDED:
            sys.exit(f"fix_gds: cell {cell.name} holds PolyRes but is no rppd or rhigh generator cell")
        fix_resistor(layout, cell, kind)
        fixed += 1
    layout.write(target)
    print(f"fix_gds: {fixed} resistor cells fixed in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: fix_gds.py IN.gds OUT.gds")
    main(sys.argv[1], sys.argv[2])
