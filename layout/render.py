# ==================================================================================================
# render.py: PNG of a GDS with the kit's layer colours
# ==================================================================================================
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.load_layout(gds, True)
KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
view.load_layer_props(KIT + "/tech/sg13g2.lyp")
# the PCells' device names and markers
for layer in view.each_layer():
    if layer.source_layer in (51, 63, 40):
        layer.visible = False
view.max_hier()
view.zoom_fit()
width, height = (int(v) for v in sys.argv[3:5]) if len(sys.argv) > 4 else (500, 1400)
view.save_image(png, width, height)
