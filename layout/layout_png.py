"""Layout picture of a drawn leaf: layout_png.py GDS PNG."""

import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
shown = {"NWell", "Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "MIM", "TopMetal1"}

# Load the layout in the kit's colours, drawing layers only
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(colours)
for layer in view.each_layer():
    name, _, purpose = layer.name.partition(".")
    layer.visible = name in shown and purpose == "drawing"
view.max_hier()

# Write 40 pixels per um, or fewer where the cell is wider than 1600 pixels would show
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
scale = min(40.0, 1600 / box.width())
width = round(scale * box.width())
height = round(scale * box.height())
view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
print(f"wrote {png}, {width} x {height} pixels")
