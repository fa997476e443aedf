# ---------------------------------------------------------------------------
# plot_layout.py  Picture of the drawn core from its GDS
# ---------------------------------------------------------------------------
# Run with: klayout -zz -r doc/figures/plot_layout.py

import os
import sys

import pya

GDS    = "build/layout/fm_rfcore.gds"
FIGURE = "doc/figures/fm_rfcore_layout.png"
WIDTH  = 900

# layer, datatype, colour, dither pattern
LAYERS = [
    (64, 20, 0x8fb5d9, 1),   # nwell
    (65, 20, 0x3aa655, 0),   # diffusion
    (66, 20, 0xd9453d, 0),   # poly
    (67, 20, 0x9b6bc2, 1),   # local interconnect
    (68, 20, 0x2f6fcf, 1),   # metal 1
    (69, 20, 0xd98b2b, 1),   # metal 2
    (70, 20, 0x5ab0b0, 1),   # metal 3
    (89, 44, 0x7a4a2a, 2),   # MIM top plate
    (71, 20, 0xc9c23a, 1),   # metal 4
    (72, 20, 0x888888, 3),   # metal 5
]

if not os.path.exists(GDS):
    sys.exit(f"{GDS} is missing: run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, 0)
view.max_hier()
view.clear_layers()
for layer, datatype, colour, dither in LAYERS:
    props = pya.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox()
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box.enlarged(2, 2))
view.save_image(FIGURE, WIDTH, height)
size = os.path.getsize(FIGURE)
if size > 200_000:
    sys.exit(f"{FIGURE} is {size} bytes, over the 200 kB budget")
print(f"wrote {FIGURE}, {WIDTH} x {height}, {size} bytes")
