# pulvid_core layout picture
# klayout -zz -r layout/snapshot.py -rd gds=build/layout/pulvid_core.gds -rd png=doc/pulvid_core.png

import os
import sys

import pya

TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1000

# layers shown, bottom to top: Activ, GatPoly, NWell, Metal1 to Metal4, EXTBlock
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (111, 0)}

gds, png = globals().get("gds"), globals().get("png")
if not gds or not png:
    sys.exit("error: snapshot needs -rd gds=FILE -rd png=FILE")
if not os.path.isfile(gds):
    sys.exit(f"error: {gds}: no such file")

# open the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, True)
if os.path.isfile(TECH):
    view.load_layer_props(TECH)
view.max_hier()

# hide all but the layers above
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

# write the picture at a fixed width
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.zoom_box(box)
view.save_image(png, WIDTH, height)
print(f"snapshot: wrote {png} ({WIDTH} x {height})")
