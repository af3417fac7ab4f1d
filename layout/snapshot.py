# Renders a GDS into a small PNG with the kit's layer colours (make pictures writes
# doc/sar_comparator.png and doc/sar_sequencer.png with it).
# klayout -zz -r layout/snapshot.py -rd gds=build/layout/CELL.gds -rd png=doc/CELL.png
import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# HIDDEN LAYERS
# Implants, wells' outlines and the pin and label purposes clutter a picture this small.
HIDDEN = {(93, 44), (94, 20), (81, 4), (95, 20), (236, 0), (64, 59), (64, 16), (68, 16), (69, 16),
          (70, 16), (71, 16), (67, 16), (68, 5), (67, 5), (69, 5), (70, 5), (71, 5), (64, 5), (100, 0)}

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, False)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

item = view.begin_layers()
while not item.at_end():
    node = item.current()
    layer = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    if layer is not None and (layer.layer, layer.datatype) in HIDDEN:
        node.visible = False
    item.next()

view.zoom_fit()
view.save_image(png, int(width) if "width" in globals() else 900, int(height) if "height" in globals() else 700)
