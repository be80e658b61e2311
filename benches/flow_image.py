# Routed controller picture
#
# Run inside KLayout: klayout -b -r benches/flow_image.py -rd gds=... -rd lyp=... -rd png=...

import sys

import pya

for name in ("gds", "lyp", "png"):
    if name not in globals():
        print(f"flow_image: missing -rd {name}=...", file=sys.stderr)
        sys.exit(1)

# Load the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# Show the routing from M2 up with its vias, because the cell layers hide it at this size
ROUTING = {20, 21, 25, 30, 35, 40, 45, 50, 55, 60, 65, 70}
iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    if properties.source_layer not in ROUTING or properties.source_datatype != 0:
        properties.visible = False
        view.set_layer_properties(iterator, properties)
    iterator.next()

print(f"flow_image: writing {png}")
view.save_image(png, 700, 700)
