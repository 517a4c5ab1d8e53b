# =============================================================================
# render.py    PNG of the drawn UGA cell from its GDS
# =============================================================================

import os

import klayout.lay as lay

gds = os.environ.get("GDS", "build/layout/uga.gds")
png = os.environ.get("PNG", "doc/layout_uga.png")
colours = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(colours)
view.max_hier()
view.zoom_fit()
view.save_image(png, 620, 1000)
