# Output array plot
import os
import sys

import klayout.lay as lay

# Layers shown (implants, pins and text stay hidden)
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py LAYOUT.gds IMAGE.png")
gds, png = sys.argv[1:]

# Load the layout with the kit's layer colours
print(f"layout-plot: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Hide every layer not listed
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in SHOWN
    props.dither_pattern = 0
    view.set_layer_properties(node, props)
    node.next()

# Write the image at about 8 pixels a micron
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
view.zoom_box(box)
scale = 8
width, height = int(box.width() * scale), int(box.height() * scale)
view.save_image_with_options(png, width, height, 1, 2, 0, box, False)
print(f"layout-plot: wrote {png} ({width} x {height})")
