# Run as: klayout -zz -r layout/snapshot.py -rd gds=GDS -rd png=PNG
import os

import pya

WIDTH, HEIGHT = 1000, 700
HIDDEN = ("areaid", "boundary", "pr", "text", "label", "pin", "dnwell")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp")
view.max_hier()

# outline-only layers would hide the devices under the MIMs
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    if any(word in props.name.lower() for word in HIDDEN):
        props.visible = False
    layer.next()

view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
