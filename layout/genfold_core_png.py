# Genfold core layout picture
import os
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) not in (3, 7):
    sys.exit("usage: genfold_core_png.py GDS PNG [X1 Y1 X2 Y2]")
gds, png = sys.argv[1], sys.argv[2]
properties = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
for path in (gds, properties):
    if not os.path.isfile(path):
        sys.exit(f"missing {path}")

# draw every level of the hierarchy in the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()

# show the whole cell, or the window in um
if len(sys.argv) == 7:
    view.zoom_box(db.DBox(*[float(value) for value in sys.argv[3:7]]))
else:
    view.zoom_fit()
view.save_image(png, 800, 600)
print(f"wrote {png}")
