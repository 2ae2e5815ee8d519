"""Picture of the drawn integrator for the datasheet: doc/integ_layout.png is written by this script (make layout-png)."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image_with_options(png, 1200, 800, 0, 0, 0, db.DBox(), False)
    print(f"integ_png.py: wrote {png}")


if __name__ == "__main__":
    main()
