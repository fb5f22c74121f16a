import os

import pya

lyp = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# image shaped like the cell, 1000 pixels wide
box = view.active_cellview().cell.dbbox()
height = int(1000 * box.height() / box.width()) + 40
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, 1000, height)
