# Picture of the drawn core from build/layout/qcell.gds (make layout first), in the kit's layer colours:
# KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r doc/plots/layout_png.py
import os
import sys

import pya

gds = "build/layout/qcell.gds"
png = "doc/plots/qcell_layout.png"
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(gds):
    sys.exit(f"{gds} is missing: run make layout")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# about 5 pixels per micron over the 72 x 154 um cell
view.save_image(png, 420, 860)
size = os.path.getsize(png)
if size > 200_000:
    sys.exit(f"{png} is {size} bytes, over 200 kB")
print(f"wrote {png}, {size} bytes")
