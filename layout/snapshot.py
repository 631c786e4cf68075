"""snapshot: a small PNG of a drawn cell for doc/img, through KLayout's LayoutView and the kit's layer colours.

    klayout -zz -r layout/snapshot.py -rd cell=mirror        (reads build/layout/mirror.gds, writes doc/img/mirror.png)
"""
import os

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(f"build/layout/{cell}.gds", 0)  # noqa: F821 (cell comes from -rd)
view.load_layer_props(LYP)
view.max_hier()
bbox = view.active_cellview().layout().top_cell().dbbox()
width = 900
height = max(200, min(900, int(width * bbox.height() / bbox.width() * 1.05)))
view.resize(width, height)
view.zoom_fit()
view.save_image(f"doc/img/{cell}.png", width, height)  # noqa: F821
