# ============================================================================
# plot_layout.py    Picture of the drawn filter core
# ============================================================================

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "pirf.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")


def main():
    if not os.path.exists(GDS):
        print(f"plot_layout.py: {GDS} is missing, run make gds first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(PNG, 900, 450, 0, 0, 0, db.DBox(), False)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
