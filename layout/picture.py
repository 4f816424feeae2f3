import os

import pya

gds = os.environ.get("GDS", "build/layout/balun_core.gds")
png = os.environ.get("PNG", "doc/layout/balun_core.png")
width = int(os.environ.get("WIDTH", "1000"))
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
bbox = view.active_cellview().cell.dbbox()
height = int(width * bbox.height() / bbox.width())
view.zoom_box(bbox.enlarged(1.0, 1.0))
view.save_image(png, width, height)
