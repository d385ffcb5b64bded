import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = {  # GDS layer: (fill colour, dither pattern)
    (1, 0): (0x2ca02c, 1), (5, 0): (0xd62728, 1), (31, 0): (0xbcbd22, 5), (8, 0): (0x1f77b4, 9),
    (10, 0): (0x9467bd, 9), (30, 0): (0xff7f0e, 9), (50, 0): (0x17becf, 9), (67, 0): (0x8c564b, 9),
    (126, 0): (0xe377c2, 5), (36, 0): (0x7f7f7f, 3), (128, 0): (0xff0000, 2),
}

out = sys.argv[1] if len(sys.argv) > 1 else "doc/plots/gdr_gain_layout.png"
view = lay.LayoutView()
cell = os.path.basename(out).removesuffix("_layout.png")
view.load_layout(f"build/gds/{cell}.gds")
view.max_hier()
for (layer, datatype), (colour, dither) in LAYERS.items():
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = dither
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.set_config("grid-visible", "false")
if len(sys.argv) > 5:
    view.zoom_box(db.DBox(*map(float, sys.argv[2:6])))
else:
    view.zoom_fit()
view.save_image(out, 1200, 800)
