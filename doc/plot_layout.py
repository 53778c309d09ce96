# Layout picture of a drawn block
#
# Run: klayout -zz -r doc/plot_layout.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core.png

import os
import sys

import pya

# Read the arguments
try:
    gds, png = gds, png  # noqa: F821, set by klayout -rd
except NameError:
    print("plot_layout: give -rd gds=FILE -rd png=FILE", file=sys.stderr)
    sys.exit(1)
size = int(globals().get("size", 900))
if not os.path.isfile(gds):
    print(f"plot_layout: no layout {gds}", file=sys.stderr)
    sys.exit(1)

# Load the block with the kit's layer colours
print(f"plot_layout: {gds} to {png}", flush=True)
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# Fit the longer side to the size, keeping the aspect
box = view.active_cellview().cell.dbbox()
scale = size / max(box.width(), box.height())
width, height = max(100, int(box.width() * scale)), max(100, int(box.height() * scale))
view.save_image(png, width, height)
print(f"plot_layout: {box.width():.1f} um by {box.height():.1f} um, {width} by {height} pixels", flush=True)
