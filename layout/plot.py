# ----------------------------------------------------------------------------
# plot.py                      picture of the integ1 layout
# ----------------------------------------------------------------------------
# Run after `make layout` as: klayout -b -r layout/plot.py

import os

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
GDS = globals().get("gds", "build/gds/integ1.gds")
PNG = globals().get("png", "doc/integ1_layout.png")

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 700, 1270)
print(f"wrote {PNG}")
