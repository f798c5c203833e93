"""Renders a drawn cell to PNG with the kit's layer colours.

klayout -zz -r layout/plot.py -rd gds=build/layout/preamp_slice7.gds -rd png=docs/preamp_slice7_layout.png
"""

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, int(globals().get("width", 900)), int(globals().get("height", 900)))
