"""Small PNG of a drawn block, for the datasheet. Run as: klayout -zz -r layout/snapshot.py -rd gds=G -rd png=P"""
import os

import pya

WIDTH = 800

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

# height follows the cell's aspect
box = view.active_cellview().cell.dbbox()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, height)
print(f"{png}: {WIDTH} x {height}, cell {box.width():.1f} x {box.height():.1f} um")
