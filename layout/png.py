# png.py: generator of the layout pictures doc/mirror_layout.png and doc/osc_core_layout.png, a
# drawn block as a small picture. Run with KLayout's Python module after layout/CELL.tcl has
# written build/layout/CELL.gds (`make pngs` does both):
#   $PYTHON_EXE layout/png.py build/layout/mirror.gds doc/mirror_layout.png
# Shows Activ, GatPoly, NWell and Metal1..Metal5 in the kit's layer colours.
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                   "tech", "sg13g2.lyp")
shown = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}  # Activ GatPoly NWell M1..M5

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
it = view.begin_layers()
while not it.at_end():
    props = it.current()
    props.visible = (props.source_layer, props.source_datatype) in shown
    view.set_layer_properties(it, props)
    it.next()
view.zoom_fit()
view.save_image(png, 900, 1140)
print("wrote", png)
