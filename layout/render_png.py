import os

import pya

view = pya.LayoutView()
view.load_layout("build/gds/gm_core.gds", True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/gm_core_layout.png", 1000, 640)
