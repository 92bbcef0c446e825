# Render the drawn pair to PNG
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/zr_pair.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/zr_pair.png"
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# Open the layout with the kit's colours
print(f"picture: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("text-color", "#000000")

# Hide the marker and text layers that only clutter the picture
hidden = {(189, 4), (63, 0), (235, 4)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in hidden or node.source_datatype == 25:
        node.visible = False
        view.set_layer_properties(iterator, node)
    iterator.next()

# Whole cell with a small margin, at a width that keeps the file small
top = view.cellview(0).layout().top_cell()
box = top.dbbox()
box = box.enlarged(box.width() * 0.02, box.width() * 0.02)
width = 1600
height = int(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print(f"picture: wrote {png} ({os.path.getsize(png) // 1024} kB)")
