# draws doc/layout.png from the built GDS (make layout-png)
import pya

view = pya.LayoutView()
view.load_layout("build/layout/weicds_core.gds", True)
view.max_hier()

# metal only above the devices, so the array and the rows stay readable
shown = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44), (65, 20), (66, 20), (64, 20), (67, 20)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image("doc/layout.png", 900, 700)
