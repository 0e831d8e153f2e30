"""Generator of doc/core_layout.png (a generated file): the drawn core from build/gds/core.gds, with the
kit's layer colours, cuts and implants hidden. Run by `make layout-png`."""
import os
import pya

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "gds", "core.gds"))
tech = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech")
view.load_layer_props(os.path.join(tech, "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# SHOWN LAYERS
# Cuts, implants and markers hide the devices at this scale.
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (86, 20)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(os.path.join(root, "doc", "core_layout.png"), 1400, 440)
