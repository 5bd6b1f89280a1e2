# ----------------------------------------------------------------------------
# layout.py  PNG of a drawn block's layout for the datasheet
# ----------------------------------------------------------------------------
# Run by `make plots`: klayout -zz -r doc/plots/layout.py -rd gds=... -rd lyp=... -rd png=...
import sys

import pya

SIDE_PX = 900             # the longer side

for name in ("gds", "lyp", "png"):
    if name not in globals():
        sys.exit(f"layout.py: -rd {name}=... is missing")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
scale = SIDE_PX / max(box.width(), box.height())
view.save_image(png, max(200, int(scale * box.width())), max(200, int(scale * box.height())))
print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
