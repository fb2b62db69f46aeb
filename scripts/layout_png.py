# Writes a small picture of a GDS cell with KLayout in batch: python3 layout_png.py GDS PNG
import sys

import klayout.lay as lay

LAYERS = [
    # layer, datatype, colour, name
    (68, 20, 0x3050ff, "met1"),
    (69, 20, 0xd040d0, "met2"),
    (70, 20, 0x30b0b0, "met3"),
    (71, 20, 0xe08020, "met4"),
    (89, 44, 0xc02020, "capm"),
    (66, 20, 0xa0a0a0, "poly"),
    (65, 20, 0x20a020, "diff"),
    (64, 20, 0xe0e060, "nwell"),
]

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 470)
