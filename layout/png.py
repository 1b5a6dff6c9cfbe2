import os

import pya

GDS = globals().get("gds", "build/layout/core.gds")
PNG = globals().get("png", "doc/core_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# LAYERS SHOWN
# wells, diffusion, poly, resistor body, li, metals 1 to 5, MIM top plate (layer/datatype)
SHOWN = {(64, 20), (65, 20), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44), (83, 44)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    shown = (node.source_layer, node.source_datatype) in SHOWN
    if not shown:
        node.visible = False
    else:
        node.dither_pattern = 2 if node.source_layer >= 67 else node.dither_pattern
    view.set_layer_properties(it, node)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

# PORTRAIT
# the strip is about 4 times as high as wide
box = view.active_cellview().cell.dbbox()
height = 2000
width = int(height * box.width() / box.height()) + 40
view.save_image(PNG, width, height)
print(f"wrote {PNG}, {width} x {height}")
