import os

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "vga_core.gds")
PNG = os.path.join(ROOT, "doc", "vga_core_layout.png")

# LAYERS SHOWN
# name, layer, colour; the implants and markers would only cloud the picture
SHOWN = [
    ("NWell", (31, 0), 0x99ccff),
    ("Activ", (1, 0), 0x00cc66),
    ("GatPoly", (5, 0), 0xcc0000),
    ("PolyRes", (128, 0), 0x996633),
    ("Metal1", (8, 0), 0x3366ff),
    ("Metal2", (10, 0), 0xcc33cc),
    ("Metal3", (30, 0), 0x00aacc),
    ("Metal4", (50, 0), 0xffaa00),
    ("Metal5", (67, 0), 0x888888),
    ("TopMetal1", (126, 0), 0x444444),
]

view = lay.LayoutView()
view.load_layout(GDS, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for name, (number, datatype), colour in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 5
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1200
view.save_image(PNG, width, int(width * box.height() / box.width()) + 20)
