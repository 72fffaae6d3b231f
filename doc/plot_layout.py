"""Render the drawn receiver (rx_top) to a small PNG with the kit's layer colours.

usage: plot_layout.py GDS PNG [LEFT BOTTOM RIGHT TOP]   (a window in um)
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH, HEIGHT = 900, 760
# wells, implants and markers hide the devices at this scale
SHOWN = {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2", "via2",
         "met3", "via3", "met4", "via4", "met5"}


def main(gds, png, window=None):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        if layer.name.split(".")[0].split(" ")[0] not in SHOWN:
            layer.visible = False
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 7):
        sys.exit(__doc__)
    main(sys.argv[1], sys.argv[2], [float(value) for value in sys.argv[3:]] or None)
