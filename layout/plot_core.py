"""PNG view of the drawn core, for the datasheet."""

import sys

import pya

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/logcore.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/logcore.png"

view = pya.LayoutView()
view.load_layout(gds, True)
view.add_missing_layers()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# show the layers that carry the floorplan
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    info = view.cellview(props.cellview()).layout().get_info(props.layer_index())
    props.visible = (info.layer, info.datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, 1200, 460)
