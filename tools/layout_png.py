# ----------------------------------------------------------------------------
# layout_png.py                     Generates the layout PNG from the GDS
# ----------------------------------------------------------------------------
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour
LAYERS = [
    ((64, 20), 0xb0b0b0),   # nwell
    ((65, 20), 0x00a000),   # diff
    ((66, 20), 0xd00000),   # poly
    ((67, 20), 0x9060c0),   # li
    ((68, 20), 0x2060ff),   # met1
    ((69, 20), 0xff40ff),   # met2
    ((70, 20), 0x00c0c0),   # met3
    ((89, 44), 0xffa000),   # capm
    ((71, 20), 0x806000),   # met4
    ((72, 20), 0x404040),   # met5
]

gds, png = sys.argv[1], sys.argv[2]
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 1 if layer < 71 else 5
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, size, size)
