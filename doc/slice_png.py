# ----------------------------------------------------------------------
#  slice_png.py  picture of the drawn slice for the design notes
# ----------------------------------------------------------------------
# klayout -zz -r doc/slice_png.py, from the project's root after make layout

import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", "slice.gds")
png = os.path.join(root, "doc", "slice_layout.png")
if not os.path.exists(gds):
    raise SystemExit(f"slice_png: {gds} is missing; run make layout first")

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
view.save_image(png, 1800, max(200, round(1800 * box.height() / box.width() * 1.15)))
print(f"slice_png: wrote {png}")
