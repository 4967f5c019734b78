# ------------------------------------------------------------------------------
# pump_layout_png.py     writes doc/pump-layout.png from the pump GDS
# ------------------------------------------------------------------------------
#
# klayout -zz -r scripts/pump_layout_png.py   (from the project's root, after make layout)

import os
import sys

import pya

root = os.getcwd()
gds = os.path.join(root, "build", "layout", "pump.gds")
png = os.path.join(root, "doc", "pump-layout.png")
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

if not os.path.isfile(gds):
    sys.stderr.write(f"no layout at {gds}\n")
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
view.save_image(png, 1600, round(1600 * box.height() / box.width()))
print(f"wrote {png}")
