import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/logmap_core.gds"

# layer, fill colour, stipple; drawn bottom first
LAYERS = [
    ("64/20", 0xd8d0a0, 2),
    ("65/20", 0x40b040, 0),
    ("65/44", 0x90d090, 0),
    ("66/20", 0xd03030, 0),
    ("67/20", 0x8050c0, 5),
    ("68/20", 0x3070e0, 5),
    ("69/20", 0xe0a020, 9),
    ("70/20", 0x20a0a0, 10),
]


def render(out, gds=GDS, size=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.clear_layers()
    for source, color, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.fill_color = color
        node.frame_color = color
        node.dither_pattern = stipple
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(out, size, size, 1, 1, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        sys.exit("usage: layout_png.py OUT.png [GDS]")
    render(sys.argv[1], *sys.argv[2:3])
    print(f"{sys.argv[1]}: {os.path.getsize(sys.argv[1]) // 1024} KB")
