"""Plot a built GDS cell to PNG with the kit's layer colours: layout_plot.py GDS CELL PNG [WIDTH]."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def plot(gds, cell, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    layout = view.active_cellview().layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} holds no cell {cell}")
    view.active_cellview().cell = layout.cell(cell)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), True)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit(__doc__)
    plot(*sys.argv[1:4], *(int(a) for a in sys.argv[4:]))
