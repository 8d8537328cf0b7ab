import os

import pya

source = os.environ.get("GDS", "build/layout/huitone_core.gds")
target = os.environ.get("PNG", "doc/huitone_core.png")
width = int(os.environ.get("WIDTH", "800"))

view = pya.LayoutView()
view.load_layout(source, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
box = view.box()
view.save_image(target, width, int(width * box.height() / box.width()))
