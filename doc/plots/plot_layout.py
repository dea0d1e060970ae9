#==============================================================================
# plot_layout.py   PNG of the drawn clamp, run by KLayout
#==============================================================================

# Run from the project root after make layout:
#   klayout -zz -r doc/plots/plot_layout.py
# It reads build/layout/laiclamp.gds with the kit's layer colours and writes
# doc/plots/layout.png.

import os

import pya

GDS = "build/layout/laiclamp.gds"
PNG = "doc/plots/layout.png"
LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Layers shown, as GDS layer/datatype: diffusion, poly, li, metal1 to
# metal5, MIM top plate and the resistor marker
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20),
         (72, 20), (89, 44), (66, 13)}

if not os.path.exists(GDS):
    raise SystemExit(f"{GDS} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 1200, 320)
print(f"wrote {PNG}")
