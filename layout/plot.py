# Drawn core picture

import os

import klayout.lay as lay

SOURCE = "build/gds/bierot_core.gds"
TARGET = "doc/core_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (50, 0), (67, 0), (126, 0)}

# Load the layout with the kit's colours
print(f"reading {SOURCE}")
view = lay.LayoutView()
view.load_layout(SOURCE)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()

# Keep the layers that show the structure
properties = view.begin_layers()
while not properties.at_end():
    node = properties.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    properties.next()

# Write a small picture of the whole cell
view.zoom_fit()
os.makedirs(os.path.dirname(TARGET), exist_ok=True)
view.save_image(TARGET, 1000, 1200)
print(f"wrote {TARGET} ({os.path.getsize(TARGET) // 1024} kB)")
