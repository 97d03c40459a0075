# ============================================================================
# plot.py   PNG view of the drawn power core
# ============================================================================

import os

import pya

ROOT = os.getcwd()
GDS = os.path.join(ROOT, "build", "layout", "power_core.gds")
PNG = os.path.join(ROOT, "doc", "power_core.png")

# ---------------------------------------------------------------- layers
# Drawn bottom to top, so the upper metals hide what lies under them.
COLORS = [
    ("NWell",     31,  0xd8d8b0),
    ("Activ",     1,   0x40a040),
    ("GatPoly",   5,   0xd04040),
    ("Metal1",    8,   0x4060d0),
    ("Metal2",    10,  0x9050c0),
    ("Metal3",    30,  0x30a0a0),
    ("Metal4",    50,  0xc08030),
    ("Metal5",    67,  0x808080),
    ("MIM",       36,  0xe0c040),
    ("TopMetal1", 126, 0xa06060),
    ("TopMetal2", 134, 0x6080a0),
]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.clear_layers()
for name, number, color in COLORS:
    node = pya.LayerPropertiesNode()
    node.source = f"{number}/0@1"
    node.name = name
    node.fill_color = color
    node.frame_color = color
    node.dither_pattern = 0
    node.transparent = False
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1500, 520)
print(f"{PNG} {os.path.getsize(PNG) // 1024} kB")
