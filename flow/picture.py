import os

import pya

gds = os.environ.get("SEQ_GDS", "build/flow/results/ihp-sg13g2/seq/base/6_final.gds")
picture = os.environ.get("SEQ_PICTURE", "doc/seq_layout.png")
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# drawn layers only, so the fill and pin shapes don't hide the routing
shown = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0),
         (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)}

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(picture, 900, 900)
print(f"wrote {picture}")
