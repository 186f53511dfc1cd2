# ---------------------------------------------------------------------------
# snapshot.py -- PNG of a built layout, for the documents
# ---------------------------------------------------------------------------
# Run as: klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG
import pya

WIDTH = 1200
HEIGHT = 480

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# Nothing above metal 4 and no markers
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44), (70, 5)}
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(layer, props)
    layer.next()

view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821
