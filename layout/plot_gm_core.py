import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "gds", "gm_core.gds")
png = os.environ.get("PNG", os.path.join(root, "doc", "gm_core_layout.png"))
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 700)
