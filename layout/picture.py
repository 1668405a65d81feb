# Writes a PNG of a GDS with the kit's layer colours.
# klayout -zz -r layout/picture.py -rd gds=IN.gds -rd png=OUT.png [-rd width=900]
import os
import sys

import pya

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
width = int(globals().get("width", 900))
for name in ("gds", "png"):
    if name not in globals():
        sys.exit(f"picture.py: -rd {name}=... is missing")
if not os.path.isfile(gds):
    sys.exit(f"picture.py: {gds} does not exist")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(kit)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# HIDDEN LAYERS
# Implants, markers and fill planes cover the devices in a flat picture.
hidden = {"pSD", "nSD", "EXTBlock", "NWell", "nBuLay", "ThickGateOx", "Substrate", "RES", "PolyRes", "MIM"}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    if any(properties.name.startswith(name) for name in hidden):
        properties.visible = False
        view.set_layer_properties(layer, properties)
    layer.next()

view.zoom_fit()
box = view.box()
height = max(1, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
