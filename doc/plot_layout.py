# ============================================================================
# plot_layout.py    Pictures of the drawn core and the two-band top
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
# GDS, picture and its size in pixels
PLOTS = [("pirf.gds", "layout.png", 900, 450),
         ("pirf2.gds", "layout2.png", 450, 450)]
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")


def plot(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {png}")


def main():
    for gds, png, width, height in PLOTS:
        gds = os.path.join(ROOT, "build", "gds", gds)
        if not os.path.exists(gds):
            print(f"plot_layout.py: {gds} is missing, run make gds first", file=sys.stderr)
            return 1
    for gds, png, width, height in PLOTS:
        plot(os.path.join(ROOT, "build", "gds", gds), os.path.join(ROOT, "doc", png), width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
