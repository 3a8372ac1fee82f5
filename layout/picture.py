# ============================================================================
# picture.py -- PNG of the pump core layout
# ============================================================================
#
# klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG

import os

import pya

WIDTH, HEIGHT = 1000, 640

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 -- set by -rd
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)  # noqa: F821 -- set by -rd
