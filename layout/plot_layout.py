# writes doc/<cell>_layout.png from build/layout/<cell>.gds
import os
import sys

import klayout.lay as lay

cell = sys.argv[1]
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", cell + ".gds")
png = os.path.join(root, "doc", cell + "_layout.png")
if not os.path.isfile(gds):
    sys.exit("no layout: " + gds)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 700)
print("wrote", png)
