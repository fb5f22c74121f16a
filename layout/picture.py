import os

import pya

lyp = os.environ.get("PDK_ROOT", "/opt/pdk") + "/sky130A/libs.tech/klayout/tech/sky130A.lyp"

# one GDS as it is, or several side by side along the bottom edge, 10 um apart
files = gds.split(",")
if len(files) == 1:
    layout = pya.Layout()
    layout.read(files[0])
else:
    layout = pya.Layout()
    layout.dbu = 0.001
    row = layout.create_cell("blocks")
    x = 0.0
    for path in files:
        source = pya.Layout()
        source.read(path)
        top = source.top_cell()
        block = layout.create_cell(top.name)
        block.copy_tree(top)
        box = block.dbbox()
        shift = pya.DCplxTrans(x - box.left, -box.bottom)
        row.insert(pya.DCellInstArray(block.cell_index(), shift))
        x += box.width() + 10.0

view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# image shaped like the layout, 1000 pixels wide
box = layout.top_cell().dbbox()
height = int(1000 * box.height() / box.width()) + 40
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, 1000, height)
