# Layout picture of one cell: klayout -zz -r char/layout_png.py -rd gds=GDS -rd cell=NAME -rd out=OUT.png
# Layers and colours from the kit's layer properties ($PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp).
import os
import sys

import pya

lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
lv = pya.LayoutView()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
idx = lv.load_layout(gds, False)  # noqa: F821  (gds, cell, out come from -rd)
ly = lv.cellview(idx).layout()
c = ly.cell(cell)  # noqa: F821
if c is None:
    print(f"ERROR: no cell {cell} in {gds}")  # noqa: F821
    sys.exit(2)
lv.select_cell(c.cell_index(), idx)
lv.load_layer_props(lyp)
lv.max_hier()
lv.zoom_box(c.dbbox().enlarged(0.1, 0.1))
w = 640
h = int(w * c.dbbox().height() / c.dbbox().width()) + 20
lv.save_image(out, w, h)  # noqa: F821
print("OK", out)  # noqa: F821
