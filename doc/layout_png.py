#!/usr/bin/env python3
"""Render the drawn cells side by side into one small PNG, with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYER_FILE = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--height", type=int, default=600)
    arguments = parser.parse_args()

    # place every cell in one top cell, 20 um apart
    layout = db.Layout()
    top = layout.create_cell("moivo_layout")
    x = 0.0
    for path in arguments.gds:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        cell = layout.create_cell(source.name)
        cell.copy_tree(source)
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20

    merged = Path(arguments.out).with_suffix(".gds")
    layout.write(str(merged))

    view = lay.LayoutView()
    view.load_layout(str(merged), True)
    view.load_layer_props(str(LAYER_FILE))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = int(arguments.height * box.width() / box.height())
    view.save_image(arguments.out, width, arguments.height)
    merged.unlink()
    print(f"{arguments.out}: {width} x {arguments.height}, {Path(arguments.out).stat().st_size} bytes")


if __name__ == "__main__":
    main()
