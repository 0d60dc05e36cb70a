#!/usr/bin/env python3
# ============================================================================
# plot_layout.py          PNG picture of a drawn cell
# ============================================================================
"""Draws build/layout/CELL.gds into a PNG with the kit's layer colours.

Usage: plot_layout.py CELL.gds OUT.png
"""

import os
import sys

import klayout.lay as lay

WIDTH   = 900
TALLEST = 1400


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    gds, png = argv[1], argv[2]
    if not os.path.isfile(gds):
        print(f"no layout at {gds}", file=sys.stderr)
        return 1
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # picture height follows the cell's aspect, with a margin; a tall cell
    # such as the channel is drawn narrower instead
    box = view.active_cellview().cell.dbbox()
    width = WIDTH
    height = max(200, int(width * box.height() / box.width() * 1.1))
    if height > TALLEST:
        width = max(200, int(TALLEST * box.width() / box.height() / 1.1))
        height = TALLEST
    view.save_image(png, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
