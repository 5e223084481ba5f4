# ---------------------------------------------------------------------------
# plot_layout.py  PNG of the drawn read column
# ---------------------------------------------------------------------------
"""Renders the GDS that `make layout` writes with the kit's KLayout layer
colours. Usage: python3 doc/plot_layout.py [GDS [PNG]]"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/gamet_column.gds"
PNG = "doc/gamet_column_layout.png"
WIDTH = 520
LAYER_COLOURS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else GDS
    png = sys.argv[2] if len(sys.argv) > 2 else PNG
    if not os.path.exists(gds):
        print(f"plot_layout: {gds} is missing, run make layout first", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_COLOURS))
    view.max_hier()
    view.set_config("grid-visible", "false")

    # a margin of 2% round the cell, height in proportion
    box = view.active_cellview().cell.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    view.zoom_box(box)
    height = round(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"wrote {png} ({WIDTH} x {height} px, {box.width():.2f} x {box.height():.2f} um)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
