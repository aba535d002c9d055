# Writes doc/layout.png, the four drawn blocks side by side, from build/layout/*.gds
# (run `make layout` first).
import os
import sys

import klayout.db as db
import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
BLOCKS = ("pierce_core", "amp_reg", "bias_pwl", "load_caps")
SPACE = 20.0
LAYERS = {
    (64, 20): ("#b0b0ff", 1), (65, 20): ("#00cc66", 2), (65, 44): ("#99cc00", 2),
    (66, 20): ("#ff3333", 3), (66, 13): ("#ff9999", 3), (67, 20): ("#aaaaaa", 4),
    (68, 20): ("#3366ff", 5), (69, 20): ("#cc33ff", 6), (70, 20): ("#00cccc", 7),
    (89, 44): ("#ffcc00", 8), (71, 20): ("#ff6600", 9),
}


def main(output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sasxo_blocks")
    x = 0.0
    for name in BLOCKS:
        source = db.Layout()
        source.read(os.path.join(HERE, "..", "build", "layout", f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    for (number, datatype), (colour, order) in sorted(LAYERS.items(), key=lambda item: item[1][1]):
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5 if (number, datatype) in ((71, 20), (89, 44), (70, 20)) else 0
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(output, 1600, 700)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..", "doc", "layout.png"))
