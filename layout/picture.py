import sys
from pathlib import Path

import klayout.lay as lay

GDS, PNG = (Path(name) for name in sys.argv[1:3])
WIDTH = 800

# layer, datatype, fill colour, stipple
LAYERS = [
    ((64, 20), 0x9fd5a0, 1), ((65, 20), 0x3fa34d, 0), ((65, 44), 0x1f6f2a, 0),
    ((66, 20), 0xd23c3c, 0), ((66, 13), 0xff9f40, 0), ((89, 44), 0x7a4fc4, 2),
    ((67, 20), 0x9a6d38, 5), ((68, 20), 0x3a6fd8, 5), ((69, 20), 0xd84fd2, 9),
    ((70, 20), 0x29b8c6, 9), ((71, 20), 0xe0c020, 11),
]

view = lay.LayoutView()
view.load_layout(str(GDS), True)
view.clear_layers()
for (number, datatype), colour, stipple in LAYERS:
    properties = lay.LayerPropertiesNode()
    properties.source = f"{number}/{datatype}@1"
    properties.fill_color = properties.frame_color = colour
    properties.dither_pattern = stipple
    properties.transparent = True
    view.insert_layer(view.end_layers(), properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.box()
height = round(WIDTH * box.height() / box.width())
view.save_image(str(PNG), WIDTH, height)
print(PNG, WIDTH, "x", height, file=sys.stderr)
