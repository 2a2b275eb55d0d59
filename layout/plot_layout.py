import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
source, target = sys.argv[1:]

# DRAWING LAYERS
# GDS layer, datatype, colour and dither pattern; the rest of the kit's layers are left out
layers = [
    (64, 20, 0x7f7f00, 1),   # nwell
    (65, 20, 0x00a000, 0),   # diffusion
    (65, 44, 0x006000, 0),   # tap
    (66, 20, 0xd00000, 0),   # poly
    (67, 20, 0x8080ff, 5),   # local interconnect
    (68, 20, 0x0000ff, 5),   # metal 1
    (69, 20, 0xff00ff, 9),   # metal 2
    (70, 20, 0x00c0c0, 9),   # metal 3
    (71, 20, 0xff8000, 9),   # metal 4
    (89, 44, 0x804000, 1),   # MIM capacitor
    (68, 5, 0x000000, 1),    # drain-net labels of the input-pair and sink units
]

layout = db.Layout()
layout.read(source)
if layout.top_cell() is None:
    sys.exit(f"plot_layout.py: {source} holds no cell")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")
view.set_config("default-text-size", "1.5")
view.set_config("text-font", "1")
view.load_layout(source, True)
view.clear_layers()
for layer, datatype, colour, dither in layers:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.max_hier()

# WHOLE BLOCK AND MATCHED UNITS SIDE BY SIDE
# The right half zooms onto the labelled input-pair and sink units.
labels = db.Box()
label_layer = layout.find_layer(68, 5)
if label_layer is not None:
    for shape in layout.top_cell().shapes(label_layer).each():
        if shape.is_text():
            labels += shape.bbox()
if labels.empty():
    sys.exit(f"plot_layout.py: {source} has no unit labels on 68/5")
side = 700
view.zoom_fit()
whole = view.get_pixels(side, side)
view.zoom_box(labels.to_dtype(layout.dbu).enlarged(14, 6))
units = view.get_pixels(side, side)

picture = lay.PixelBuffer(2 * side, side)
for x in range(side):
    for y in range(side):
        picture.set_pixel(x, y, whole.pixel(x, y))
        picture.set_pixel(side + x, y, units.pixel(x, y))
picture.write_png(target)
