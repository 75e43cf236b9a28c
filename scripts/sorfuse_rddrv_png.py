# ---------------------------------------------------------------------------
# sorfuse_rddrv_png.py    picture of the read driver layout
# ---------------------------------------------------------------------------

import os
import pya

view = pya.LayoutView()
view.load_layout("build/layout/sorfuse_rddrv.gds", 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image("doc/sorfuse_rddrv_layout.png", 1000, 720)
