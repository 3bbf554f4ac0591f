# Generates the layout PNG of integrator1
import os
import sys

import pya

source = globals().get("gds", "build/layout/integrator1.gds")
target = globals().get("png", "doc/integrator1_layout.png")
if not os.path.exists(source):
    print(f"plot_layout: {source} is missing, run make layout first")
    sys.exit(1)

# load the drawing with the kit's layer colours
view = pya.LayoutView()
view.load_layout(source, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
else:
    print(f"plot_layout: no layer properties at {properties}, default colours")
view.max_hier()

# hide implant, marker and text layers so that wells, devices and metals read clearly
hidden = {14, 40, 51, 63, 32}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if node.source_layer in hidden or node.source_datatype not in (0,):
        node.visible = False
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(target, 1200, 750)
print(f"plot_layout: {target} written from {source}")
