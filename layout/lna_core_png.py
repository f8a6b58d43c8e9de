# Draws doc/lna_core.png for `make picture`: klayout -zz -r layout/lna_core_png.py -rd gds=GDS -rd png=PNG -rd layers=LYP
import pya

WIDTH = 900
HEIGHT = 1400

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(layers)

# Lower layers only, so that the devices stay visible under the routing
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
