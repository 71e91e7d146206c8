# Word-line driver layout picture

import os

import pya

GDS = globals().get("gds", "build/layout/inuwel_driver.gds")
PNG = globals().get("output", "doc/inuwel_driver_layout.png")
LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (14, 0), (10, 25)}

print(f"screenshot: reading {GDS}")
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYERS)
view.max_hier()

# Show the drawn layers alone
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, 1000, 820)
print(f"screenshot: wrote {PNG} ({os.path.getsize(PNG) // 1024} kB)")
