import os
import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout.py LAYOUT.gds OUTPUT.png")
source, output = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit(f"layout.py: no layout {source}")

view = lay.LayoutView()
view.load_layout(source, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()

# the image takes the block's own aspect, at most 1200 wide and 800 high
box = view.cellview(0).cell.dbbox()
scale = min(1200 / box.width(), 800 / box.height())
width, height = max(200, round(box.width() * scale)), max(200, round(box.height() * scale))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
view.save_image(output, width, height)
print(f"layout image {output}")
