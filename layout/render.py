# klayout -zz -r layout/render.py -rd gds=FILE -rd png=FILE [-rd width=PIXELS]
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                   "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# small enough to commit, large enough to read the device rows
cell = view.active_cellview().cell
box = cell.dbbox()
width = int(globals().get("width", 900))
height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
view.save_image(png, width, min(height, 1400))
