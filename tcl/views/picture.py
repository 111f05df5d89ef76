# ==============================================================================
# picture.py   PNG of a GDS, drawn by KLayout
# ==============================================================================
#
#   klayout -zz -rd gds=GDS -rd png=PNG -rd lyp=LYP -rd width=PIXELS -r tcl/views/picture.py

import os
import sys

import pya

for name in ("gds", "png", "lyp", "width"):
    if name not in globals():
        sys.stderr.write(f"picture.py: -rd {name}=... is missing\n")
        sys.exit(1)

for path in (gds, lyp):
    if not os.path.isfile(path):
        sys.stderr.write(f"picture.py: cannot read {path}\n")
        sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

box = view.box()
pixels = int(width)
height = max(1, round(pixels * box.height() / box.width()))

temporary = png + ".tmp.png"
view.save_image(temporary, pixels, height)
if not os.path.isfile(temporary):
    sys.stderr.write(f"picture.py: KLayout wrote no {png}\n")
    sys.exit(1)
os.replace(temporary, png)
