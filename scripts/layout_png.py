#!/usr/bin/env python3
"""Pictures of the drawn array and of one bit cell tile for the documents."""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def picture(gds, cell, output, width, height, properties, box=None):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = view.active_cellview().layout()
    view.active_cellview().cell = layout.cell(cell)
    view.max_hier()
    view.zoom_box(box or layout.cell(cell).dbbox().enlarged(0.5, 0.5))
    view.save_image(str(output), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("folder", type=Path)
    arguments = parser.parse_args()
    properties = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

    picture(arguments.gds, "isalow_array", arguments.folder / "isalow_array.png", 1200, 480, properties)
    # one tile with the half of each shared rail that belongs to it
    picture(arguments.gds, "isalow_bitcell_tile", arguments.folder / "isalow_bitcell_tile.png", 800, 360,
            properties, db.DBox(-0.3, -0.35, 7.0, 2.95))


if __name__ == "__main__":
    main()
