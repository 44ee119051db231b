# ----------------------------------------------------------------------------
# view.py    PNG view of a cell layout
# ----------------------------------------------------------------------------

import os

import pya

# ----------------------------------------------------------------------------
# Render
# ----------------------------------------------------------------------------

properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#000000")
view.set_config("grid-visible", "false")
view.save_image(png, 760, 760)
