# Generates doc/ramp_layout.png from the routed ramp logic's GDS that flow/run.sh writes
# (make flow first). Run: klayout -zz -r doc/plot_ramp_layout.py [-rd gds=PATH]
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = globals().get("gds") or os.path.join(
    ROOT, "build/flow/results/ihp-sg13g2/tgc_ramp/base/6_final.gds")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# Activ, GatPoly, Metal1 to Metal5, TopMetal1, TopMetal2
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)}
WIDTH = 700

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    it.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.cellview(0).layout().top_cell().dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
view.save_image(os.path.join(ROOT, "doc", "ramp_layout.png"), WIDTH, int(WIDTH * box.height() / box.width()))
