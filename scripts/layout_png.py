# klayout -zz -r scripts/layout_png.py -rd gds=build/gds/erdoc_core.gds -rd png=doc/erdoc_core_layout.png
# writes a picture of a drawn block from its GDS, with the kit's layer colours

import os
import pya

technology = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(technology)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
