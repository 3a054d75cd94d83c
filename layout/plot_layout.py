import os
import sys

# run under $PYTHON_EXE, the python that has the klayout module
import klayout.lay as lay

cell = sys.argv[1]
width, height = (int(sys.argv[2]), int(sys.argv[3])) if len(sys.argv) > 3 else (900, 700)
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(root, "build", "layout", cell + ".gds")
png = os.path.join(root, "doc", cell + "_layout.png")
props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
for path in (gds, props):
    if not os.path.isfile(path):
        sys.exit("missing: " + path)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(props)
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print("wrote", png)
