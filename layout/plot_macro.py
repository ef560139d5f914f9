# Macro plot for the documents

import os

import pya

gds = globals().get("gds", "build/gds/rielna_macro.gds")
png = globals().get("png", "doc/layout.png")
layers = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# Load the macro with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()

# Show the metals, the devices and the MIM plates only
shown = {1, 5, 8, 10, 30, 50, 67, 126, 36, 128}
iterator = view.begin_layers()
while not iterator.at_end():
    props = iterator.current()
    props.visible = props.source_layer in shown and props.source_datatype == 0
    view.set_layer_properties(iterator, props)
    iterator.next()

view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(png, 800, 700)
print(f"plot: {png} from {gds}")
