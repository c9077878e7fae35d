import sys

import klayout.lay as lay

WIDTH = 1400

# LAYERS SHOWN (layer, datatype, colour, dither pattern)
LAYERS = [
    (64, 20, 0xb0d8b0, 1),    # n-well
    (65, 20, 0x40a040, 0),    # diffusion
    (65, 44, 0x80c080, 0),    # tap
    (66, 20, 0xd04040, 0),    # poly
    (86, 20, 0xf0b0b0, 1),    # poly resistor implant
    (67, 20, 0x9090d0, 0),    # li
    (68, 20, 0x4060f0, 2),    # metal 1
    (69, 20, 0xe0a000, 2),    # metal 2
    (70, 20, 0xa040c0, 2),    # metal 3
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, False)
view.clear_layers()
for layer, datatype, colour, dither in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = colour
    properties.frame_color = colour
    properties.dither_pattern = dither
    view.insert_layer(view.end_layers(), properties)
view.max_hier()

box = view.cellview(index).layout().top_cell().dbbox().enlarged(2.0, 2.0)
height = int(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
