# Generates doc/layout_inpair.png and doc/layout_tiamirror.png from the GDS that
# layout/core.py writes (make gds first). Run: klayout -zz -r doc/plot_layout.py
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# drawn layers only: Activ, GatPoly, Cont, pSD, Metal1, Via1, Metal2, Via2, Metal3, NWell
SHOWN = {(1, 0), (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0)}

for cell, width in (("inpair", 500), ("tiamirror", 900)):
    view = pya.LayoutView()
    view.load_layout(os.path.join(ROOT, "build/gds", cell + ".gds"), True)
    view.load_layer_props(LYP)
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(os.path.join(ROOT, "doc", "layout_%s.png" % cell), width, height)
