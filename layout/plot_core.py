"""Draws doc/bandgap_core.png from the core's GDS with the kit's layer colours.

Usage: python3 layout/plot_core.py build/gds/bandgap_core.gds doc/bandgap_core.png
The picture is generated; rerun this script after the layout changes.
"""

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 420, 900


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    plot(*sys.argv[1:])
