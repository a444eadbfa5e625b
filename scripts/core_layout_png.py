"""Render the drawn core to a PNG with the kit's layer colours."""

import os
import sys

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def render(gds, png, width=1000, height=900):
    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: core_layout_png.py LAYOUT.gds OUT.png")
    render(*sys.argv[1:])
