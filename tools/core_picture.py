# ----------------------------------------------------------------------------
# core_picture.py   picture of the drawn core for the documents
# ----------------------------------------------------------------------------
# klayout -zz -rd gds=build/gds/cb_core.gds -rd png=doc/cb_core.png -r tools/core_picture.py

import os

import pya

# layers shown, the rest hidden so that the rows, tracks and capacitors read at a small size
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (31, 0), (36, 0), (126, 0), (128, 0)}

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.set_layer_properties(layer, properties)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 520)
