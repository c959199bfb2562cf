# Generates doc/tia_core_layout.png from build/gds/tia_core.gds.
import os

import pya

view = pya.LayoutView()
view.load_layout("build/gds/tia_core.gds", True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image("doc/tia_core_layout.png", 1100, 1100)
