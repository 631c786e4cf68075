"""snapshot: a small PNG of the routed search (the flow's 6_final.gds) for doc/img, as layout/snapshot.py does
for the drawn cells: KLayout's LayoutView with the kit's layer colours.

    klayout -zz -r flow/snapshot.py        (after flow/run.sh; writes doc/img/search_flow.png)
"""
import os

import pya

LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
GDS = "build/flow/results/sky130hd/search/base/6_final.gds"

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, 0)
view.load_layer_props(LYP)
view.max_hier()
view.resize(480, 480)
view.zoom_fit()
view.save_image("doc/img/search_flow.png", 480, 480)
