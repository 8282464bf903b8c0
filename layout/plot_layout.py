"""A PNG of a drawn cell's GDS in the kit's KLayout colours (run with $PYTHON_EXE, which has klayout).

Usage: $PYTHON_EXE layout/plot_layout.py CELL.gds OUT.png [width_px]
"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(a) for a in sys.argv[3:4]))
