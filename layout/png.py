import os

import pya

gds = os.environ.get("GDS", "build/layout/core.gds")
png = os.environ.get("PNG", "doc/core_layout.png")
width = int(os.environ.get("WIDTH", "1400"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
view.zoom_box(box)
view.save_image(png, width, int(width * box.height() / box.width()))
