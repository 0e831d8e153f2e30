import os
import pya

root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
gds = os.path.join(root, "build", "flow", "results", "sky130hd", "rovcco_dig", "base", "6_final.gds")
if not os.path.isfile(gds):
    raise SystemExit(f"plot_routed: {gds} is missing, run flow/run.sh first")

view = pya.LayoutView()
view.load_layout(gds)
tech = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech")
view.load_layer_props(os.path.join(tech, "sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# SHOWN LAYERS
# The routing metals only: the cells' own li1, diffusion and poly turn the picture grey at this scale.
shown = {(68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    layer.next()

view.zoom_fit()
view.save_image(os.path.join(root, "doc", "flow_layout.png"), 900, 900)
