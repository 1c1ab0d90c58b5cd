import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# implants, ids and pin shapes hide the devices
hidden = {(93, 44), (94, 20), (95, 20), (81, 4), (64, 16), (67, 16), (68, 16), (69, 16), (70, 16), (71, 16)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden:
        layer.visible = False

view.zoom_fit()
view.save_image(png, 1400, 900)
