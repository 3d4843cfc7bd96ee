import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

GDS = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/lw_bba.gds")
PNG = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/lw_bba_layout.png")
WIDTH = 1400

# LAYERS, BOTTOM TO TOP
LAYERS = [
    ("dnwell", 64, 18, 0x6a3d9a, 1),
    ("nwell", 64, 20, 0xb2a2d6, 1),
    ("diff", 65, 20, 0x33a02c, 0),
    ("tap", 65, 44, 0x1b7a1b, 0),
    ("poly", 66, 20, 0xe31a1c, 0),
    ("li1", 67, 20, 0x8c6d3f, 2),
    ("met1", 68, 20, 0x1f78b4, 2),
    ("met2", 69, 20, 0xff7f00, 2),
    ("met3", 70, 20, 0x6baed6, 3),
    ("capm", 89, 44, 0xfdbf6f, 0),
    ("met4", 71, 20, 0xb15928, 3),
    ("met5", 72, 20, 0xd4b000, 3),
]

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.clear_layers()
for name, layer, datatype, colour, pattern in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = pattern
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
height = round(WIDTH * box.height() / box.width())
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image(str(PNG), WIDTH, height)
print(f"{PNG}: {PNG.stat().st_size // 1024} kB")
