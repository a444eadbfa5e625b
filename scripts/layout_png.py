"""Render a drawn block to a PNG with the kit's layer colours, 1000 pixels along its longer side."""

import os
import sys

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(gds, png, longest=1000):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.bbox()
    scale = longest / max(box.width(), box.height())
    view.save_image(png, max(1, round(box.width() * scale)), max(1, round(box.height() * scale)))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    render(*sys.argv[1:])
