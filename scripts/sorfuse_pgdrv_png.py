# ---------------------------------------------------------------------------
# sorfuse_pgdrv_png.py    picture of the program driver layout
# ---------------------------------------------------------------------------

import os
import pya

# The cell is tall and narrow, so the picture is too.
view = pya.LayoutView()
view.load_layout("build/layout/sorfuse_pgdrv.gds", 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/sorfuse_pgdrv_layout.png", 360, 1800)
