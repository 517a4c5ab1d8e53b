# =============================================================================
# render.py    PNG of a drawn cell from its GDS
# =============================================================================

import os

import klayout.lay as lay

gds = os.environ.get("GDS", "build/layout/uga/uga.gds")
png = os.environ.get("PNG", "doc/layout_uga.png")
width = int(os.environ.get("WIDTH", "620"))
height = int(os.environ.get("HEIGHT", "1000"))
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
