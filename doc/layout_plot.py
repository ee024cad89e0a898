import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer/datatype: fill colour, drawn in this order
SHOWN = {
    (64, 20): 0xd8d8d8,  # nwell
    (65, 20): 0x3cb043,  # diffusion
    (65, 44): 0x2e7d32,  # tap
    (66, 20): 0xd32f2f,  # poly
    (68, 20): 0x1e63c8,  # met1
    (69, 20): 0xc2185b,  # met2
    (70, 20): 0x00a5a5,  # met3
    (89, 44): 0xf57c00,  # mim top plate
    (71, 20): 0xb8a000,  # met4
    (72, 20): 0x7b3fa0,  # met5
}


def plot(gds, cell, png, width=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(cell):
        raise SystemExit(f"{gds} holds no cell {cell}")
    view.cellview(index).cell = layout.cell(cell)
    for (number, datatype), colour in SHOWN.items():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@{index + 1}"
        properties.fill_color = properties.frame_color = colour
        properties.dither_pattern = 0
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("default-stipple-opacity", "40")
    view.max_hier()
    view.zoom_fit()
    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5):
        raise SystemExit("usage: layout_plot.py GDS CELL PNG [WIDTH]")
    plot(*sys.argv[1:4], *(int(a) for a in sys.argv[4:]))
