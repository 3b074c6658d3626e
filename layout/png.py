# ------------------------------------------------------------------------------
# png.py  Picture of a layout for the documents
# ------------------------------------------------------------------------------
# Run by klayout -zz with -rd gds=... -rd png=...
import os

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LYP)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# the thick-oxide marker covers the whole cell and would hide the devices
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if props.source_layer == 75 and props.source_datatype == 20:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()

# image in the cell's proportions, at most 1000 pixels a side
box = view.active_cellview().cell.dbbox()
scale = 1000 / max(box.width(), box.height())
view.save_image(png, int(box.width() * scale) + 20, int(box.height() * scale) + 20)
