#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# render.py    PNG picture of a GDS with the PDK layer colours
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay


def main(gds, png, width=2400):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    properties = os.path.join(kit, "tech", "sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
