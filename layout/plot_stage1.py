#!/usr/bin/env python3
"""Picture of the drawn first stage for the design notes, doc/stage1_layout.png."""
import pathlib

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent

# drawn layers, bottom up, with fill colours
LAYERS = [
    ("nwell", 64, 20, 0xC8C8C8), ("diff", 65, 20, 0x2E9B3C), ("tap", 65, 44, 0x6B8E23),
    ("poly", 66, 20, 0xD02020), ("rpm", 86, 20, 0xE8A0E8), ("li", 67, 20, 0x8855CC),
    ("met1", 68, 20, 0x3070E0), ("met2", 69, 20, 0xE0A020),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(str(ROOT / "build/layout/stage1.gds"), True)
view.clear_layers()
for name, layer, datatype, colour in LAYERS:
    properties = lay.LayerProperties()
    properties.source = f"{layer}/{datatype}"
    properties.name = name
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = 0 if name in ("nwell", "rpm") else 2
    properties.transparent = name not in ("nwell", "rpm")
    view.insert_layer(view.end_layers(), properties)
view.max_hier()
box = view.active_cellview().cell.dbbox()
width = 1000
view.save_image_with_options(str(ROOT / "doc/stage1_layout.png"), width, round(width * box.height() / box.width()),
                             0, 0, 0, box.enlarged(2, 2), False)
