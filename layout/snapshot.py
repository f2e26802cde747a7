"""Small PNG of a drawn block, for the datasheet. Run as: klayout -zz -r layout/snapshot.py -rd gds=G -rd png=P"""
import os

import pya

LONGEST = 800

gds = gds  # noqa: F821, given by -rd
png = png  # noqa: F821, given by -rd
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# the longer side takes LONGEST pixels and the other follows the cell's aspect
box = view.active_cellview().cell.dbbox()
scale = LONGEST / max(box.width(), box.height())
width = max(200, int(box.width() * scale))
height = max(200, int(box.height() * scale))
view.save_image(png, width, height)
print(f"{png}: {width} x {height}, cell {box.width():.1f} x {box.height():.1f} um")
