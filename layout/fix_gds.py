"""Add the implant layers that Magic leaves out of IHP poly resistors.

Magic writes rppd and rhigh without EXTBlock (111/0) and rhigh without nSD (7/0), so neither
deck sees a resistor there. The layers are drawn as in the kit's cells, over the whole poly and
0.18 um beyond it (Rppd.d, Rhi.c, Rhi.e). The kind comes from the name that Magic's generator
gives the cell (rppd_*, rhigh_*, rsil_*).

usage: fix_gds.py IN.gds [OUT.gds]   (IN is rewritten when OUT is left out)
"""

import re
import sys

import klayout.db as db

GAT_POLY = (5, 0)
POLY_RES = (128, 0)
N_SD = (7, 0)
EXT_BLOCK = (111, 0)

MISSING = {"rppd": [EXT_BLOCK], "rhigh": [EXT_BLOCK, N_SD], "rsil": [EXT_BLOCK]}
ENCLOSURE_UM = 0.18


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def fix(layout):
    fixed = []
    for cell in layout.each_cell():
        kind = re.match(r"(rppd|rhigh|rsil)(_|$)", cell.name)
        bodies = region(layout, cell, POLY_RES)
        if not kind or bodies.is_empty():
            continue
        poly = (region(layout, cell, GAT_POLY) + bodies).merged().interacting(bodies)
        cover = poly.sized(round(ENCLOSURE_UM / layout.dbu))
        for layer in MISSING[kind[1]]:
            added = cover - region(layout, cell, layer)
            if not added.is_empty():
                cell.shapes(layout.layer(*layer)).insert(added)
                fixed.append(f"{cell.name} {layer[0]}/{layer[1]}")
    return fixed


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit(__doc__)
    layout = db.Layout()
    layout.read(argv[1])
    fixed = fix(layout)
    layout.write(argv[-1])
    print(f"fix_gds: {len(fixed)} layer(s) added" + "".join(f"\n  {line}" for line in fixed))


if __name__ == "__main__":
    main(sys.argv)
