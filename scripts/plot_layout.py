# ============================================================================
# plot_layout.py  PNG view of the drawn second stage
# ============================================================================
# Usage: $PYTHON_EXE scripts/plot_layout.py GDS PNG

import os
import sys

import klayout.lay as lay

WIDTH  = 900
HEIGHT = 700

# ----------------------------------------------------------------------------
# View
# ----------------------------------------------------------------------------
# The kit's layer properties give the usual colours. Metal 5 and the MIM
# layers are hidden, since they would cover the whole array.

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

hidden = {(72, 20), (89, 44), (71, 44)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
