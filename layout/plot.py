# Generates doc/output_stage.png from the drawn core's GDS, run by make plots as
# klayout -zz -rd gds=GDS -rd png=PNG -r layout/plot.py
import os

import pya

WIDTH = 1400
HEIGHT = 620

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)  # noqa: F821, set by -rd
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821, set by -rd
