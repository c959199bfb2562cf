# Generates doc/BLOCK_layout.png for each drawn block named in BLOCKS, from build/gds/BLOCK.gds.
import os

import pya

for block in os.environ["BLOCKS"].split():
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{block}.gds", True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    view.save_image(f"doc/{block}_layout.png", 1100, 1100)
