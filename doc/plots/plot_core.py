import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
if os.path.exists(properties):
    view.load_layer_props(properties)
view.max_hier()

# a margin keeps the port labels at the edges readable
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(0.06 * box.width(), 0.04 * box.height()))
view.save_image(png, 800, 800)
