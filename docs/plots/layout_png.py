# A layout's picture for the datasheet: KLayout draws the GDS with the kit's
# layer colours into a raw PNG, which docs/plots/layout.gp captions.
#   $PYTHON_EXE docs/plots/layout_png.py GDS PNG
import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout_png.py GDS PNG")
gds, png = sys.argv[1:]
if not os.path.isfile(gds):
    sys.exit(f"layout_png.py: no {gds}")
layer_properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()

os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 800, 800)
