# Writes doc/layout.png: the four drawn blocks from build/layout/*.gds placed as in
# the floorplan of draw.py, with the slicer's estimated box outlined (run `make layout` first).
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
import draw  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
LAYOUT = os.path.join(HERE, "..", "layout")
BLOCKS = ("pierce_core", "amp_reg", "bias_pwl", "load_caps")
LAYERS = {
    (64, 20): ("#b0b0ff", 1), (65, 20): ("#00cc66", 2), (65, 44): ("#99cc00", 2),
    (66, 20): ("#ff3333", 3), (66, 13): ("#ff9999", 3), (67, 20): ("#aaaaaa", 4),
    (68, 20): ("#3366ff", 5), (69, 20): ("#cc33ff", 6), (70, 20): ("#00cccc", 7),
    (89, 44): ("#ffcc00", 8), (71, 20): ("#ff6600", 9), (235, 4): ("#000000", 10),
}


def main(output):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("sasxo_blocks")
    for name in BLOCKS:
        source = db.Layout()
        source.read(os.path.join(LAYOUT, "..", "build", "layout", f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        x, y = draw.PLACE[name]
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.bottom)))
    x, y = draw.PLACE["slicer"]
    width, height = draw.SLICER["size"]
    outline = db.DBox(x, y, x + width, y + height)
    top.shapes(layout.layer(235, 4)).insert(db.DPath([outline.p1, db.DPoint(outline.right, outline.bottom),
                                                      outline.p2, db.DPoint(outline.left, outline.top),
                                                      outline.p1], 1.0))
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
    view.save_image(output, 900, 1000)
    label(output, "Made by doc/layout_picture.py from build/layout/*.gds, placed as in layout/draw.py")


def label(path, text):
    """A tEXt comment after the PNG header, so the picture names its maker."""
    with open(path, "rb") as handle:
        data = handle.read()
    body = b"Comment\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:end] + chunk + data[end:])


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "layout.png"))
