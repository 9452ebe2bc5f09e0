# ==============================================================================
# png.py: picture of a drawn cell from its GDS
# ==============================================================================

"""Render the top cell of a GDS file to a small PNG with the kit's layer colours.

Usage: python layout/png.py build/layout/CELL.gds doc/layout_CELL.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 800


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2])
