"""Render a cell's GDS to PNG with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

gds, out = sys.argv[1], sys.argv[2]
scale = float(sys.argv[3]) if len(sys.argv) > 3 else 120
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox()
view.zoom_box(box.enlarged(0.3, 0.3))
width = int((box.width() + 0.6) * scale)
height = int((box.height() + 0.6) * scale)
view.save_image(out, width, height)
