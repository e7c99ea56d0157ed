# Writes doc/lmon_core.png, a picture of the drawn monitor (make png), from build/layout/lmon_core.gds.
# Run as: klayout -zz -r gen/lmon_core_png.py -rd gds=build/layout/lmon_core.gds -rd png=doc/lmon_core.png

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
view.save_image(png, 1000, 580)
