# Layout picture of hq_cco

import os

import pya

GDS = "build/layout/hq_cco.gds"
PNG = "doc/plots/hq_cco_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Layers worth seeing at this scale; the rest only clutter the picture
SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (19, 0),
         (8, 2), (10, 2), (50, 2)}

if not os.path.exists(GDS):
    raise SystemExit("missing " + GDS + ": run layout/hq_cco.py first")

# Load the layout with the kit's colours
print("plot: reading", GDS)
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "0.6")
view.set_config("text-color", "#000000")

# Hide the layers that are not listed
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

# Fit with a margin for the tap names, and save a small picture
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(pya.DVector(2.0, 0.5)))
view.save_image_with_options(PNG, 1300, 440, 0, 0, 0, pya.DBox(), False)
print("plot: wrote %s (%d bytes)" % (PNG, os.path.getsize(PNG)))
