# writes doc/lo_core_layout.png, a plot of build/gds/lo_core.gds
# run from the project root with a python that has the klayout module
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = "build/gds/lo_core.gds"
png = "doc/lo_core_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
shown = {"nwell.drawing", "diff.drawing", "tap.drawing", "poly.drawing", "li1.drawing",
         "met1.drawing", "met2.drawing", "met3.drawing", "via.drawing", "via2.drawing"}

if not os.path.exists(gds):
    sys.exit(f"no {gds}: run make gds first")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
for layer in view.each_layer():
    layer.visible = layer.name.split(" - ")[0] in shown
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox().enlarged(1.0, 1.0)
width = 1400
height = round(width * box.height() / box.width())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
size = os.path.getsize(png)
print(f"{png}: {size // 1024} kB")
sys.exit(0 if size < 200 * 1024 else f"{png} is over 200 kB")
