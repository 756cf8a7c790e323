import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/col_slice4.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/img/col_slice4.png"
width, height = (int(value) for value in sys.argv[3:5]) if len(sys.argv) > 4 else (520, 1240)
layer_properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()

# Implants and the poly cut hide the devices, so only wells, diffusion, poly and wiring are shown
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (68, 5)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
view.save_image(png, width, height)
