# ------------------------------------------------------------------------------
# render.py    PNG picture of a GDS with the kit's layer colours
# ------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/render.py -rd gds=IN.gds -rd png=OUT.png [-rd width=PX]
import os
import sys

import pya


# klayout -r exits 0 on sys.exit with a message, so the message goes to
# stderr and the code is given as a number
def fail(message):
    print(f"render.py: {message}", file=sys.stderr)
    sys.exit(1)

LAYER_PROPERTIES = "libs.tech/klayout/tech/sg13g2.lyp"
WIDTH_PX = 1600

for name in ("gds", "png"):
    if name not in globals():
        fail(f"-rd {name}=... is required")
if not os.path.isfile(gds):
    fail(f"{gds}: no such file")
if "width" in globals():
    if not width.isdigit() or int(width) < 200:
        fail(f"width {width!r} must be a whole number of pixels, 200 or more")
    WIDTH_PX = int(width)

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", LAYER_PROPERTIES))
view.max_hier()
box = view.active_cellview().layout().top_cell().dbbox().enlarged(5, 5)
view.zoom_box(box)
height_px = max(200, int(WIDTH_PX * box.height() / max(box.width(), 1e-9)))
view.save_image(png, WIDTH_PX, height_px)
