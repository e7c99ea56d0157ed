# Writes a picture of a drawn block for the docs (make png), 1000 pixels wide at the block's own aspect.
# Run as: klayout -zz -r gen/layout_png.py -rd gds=build/layout/BLOCK.gds -rd png=doc/BLOCK.png

import os
import pya

layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
box = view.cellview(0).cell.dbbox()
width = 1000
height = max(200, min(1400, round(width * box.height() / box.width()) + 20))
view.save_image(png, width, height)
