#!/usr/bin/env python3
"""Small PNG of each drawn block, with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def plot(gds, png, width=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    for gds in sys.argv[1:-1]:
        name = os.path.splitext(os.path.basename(gds))[0]
        plot(gds, os.path.join(sys.argv[-1], f"layout_{name}.png"))
