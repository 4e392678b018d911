import os
import sys

import klayout.lay as lay

LAYERS = {  # layer/datatype: colour, dither pattern, drawn top first
    "71/20": (0xfdd835, 9),
    "89/44": (0x6d4c41, 1),
    "70/20": (0x00acc1, 13),
    "69/20": (0xfb8c00, 9),
    "68/20": (0x1e88e5, 5),
    "67/20": (0x8e24aa, 5),
    "66/20": (0xe53935, 0),
    "65/44": (0x9ccc65, 0),
    "65/20": (0x43a047, 0),
    "64/20": (0x2e7d32, 1),
    "64/18": (0x404040, 1),
}


def plot(gds, png, width=1200):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for source, (colour, pattern) in LAYERS.items():
        node = lay.LayerProperties()
        node.source = source
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1, 1)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/tia.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else os.path.splitext(gds)[0] + ".png"
    plot(gds, png)
