"""The ring core's layout as a small PNG (doc/plots/layout_ring.png), in the kit's colours.

Run: $PYTHON_EXE doc/plots/plot_layout.py build/layout/zarin_ring.gds doc/plots/layout_ring.png
"""
import os
import sys

import klayout.lay as klay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
view = klay.LayoutView()
view.load_layout(gds)
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 600, 740)
print("wrote", png)
