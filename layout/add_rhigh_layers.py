#!/usr/bin/env python3
"""Add the implant layers that Magic leaves out of IHP poly resistors in its GDS."""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
POLY = (5, 0)
HEATRES = (52, 0)

# Magic names each generated resistor cell after its device. rhigh needs nSD and EXTBlock over its
# pSD, rppd needs EXTBlock alone.
MISSING = {"rhigh": [NSD, EXTBLOCK], "rppd": [EXTBLOCK]}


def add_layers(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    added = 0
    for cell in layout.each_cell():
        device = cell.name.split("_")[0]
        if device not in MISSING:
            continue
        implant = db.Region(cell.shapes(psd)).merged()

        # A resistor cell that Magic writes a second time in one run (the core after its leaves)
        # comes out without pSD, so it is rebuilt by Magic's own rule: poly and body, grown 0.18 um.
        if implant.is_empty():
            body = db.Region(cell.shapes(layout.layer(*POLY))) + db.Region(cell.shapes(layout.layer(*HEATRES)))
            implant = body.merged().sized(round(0.18 / layout.dbu))
            if implant.is_empty():
                sys.exit(f"{path}: {cell.name} has neither pSD nor poly")
            cell.shapes(psd).insert(implant)
        for layer in MISSING[device]:
            target = layout.layer(*layer)
            cell.shapes(target).clear()
            cell.shapes(target).insert(implant)
        added += 1
    layout.write(path)
    print(f"{path}: implant layers added to {added} resistor cells")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: add_rhigh_layers.py GDS...")
    for path in sys.argv[1:]:
        add_layers(path)
