# Picture of the sink array layout: python3 layout/sink_array_png.py GDS PNG [WIDTH]
import os
import sys

import klayout.lay as lay

if len(sys.argv) < 3:
    sys.exit("usage: sink_array_png.py GDS PNG [WIDTH]")
gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 700
if not os.path.isfile(gds):
    sys.exit(f"no layout at {gds}")

# the kit's layer colours on white
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.active_cellview().layout().top_cell().dbbox()
box = box.enlarged(box.width() * 0.02, box.height() * 0.02)
height = int(width * box.height() / box.width())
view.resize(width, height)
view.zoom_box(box)
view.save_image(png, width, height)
