# Generates doc/bostra_array_layout.png from build/layout/bostra_array.gds (make layout-png).
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/bostra_array_png.py

import os

import pya

pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
view = pya.LayoutView()
view.load_layout("build/layout/bostra_array.gds")
view.load_layer_props(os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/bostra_array_layout.png", 1600, 560)
