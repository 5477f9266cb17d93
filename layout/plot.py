import os

import pya

# Cut layers are hidden, since thousands of vias only add noise at this scale.
HIDDEN = {"66/44", "67/44", "68/44", "69/44", "70/44", "71/44", "66/13", "95/20"}

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
for layer in view.each_layer():
    if f"{layer.source_layer}/{layer.source_datatype}" in HIDDEN:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 520, 1000)
