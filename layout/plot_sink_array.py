# Generates doc/sink_array_layout.png from build/layout/sink_array.gds:
#   $PYTHON_EXE layout/plot_sink_array.py build/layout/sink_array.gds doc/sink_array_layout.png RUN
# where RUN names the run that made the GDS.
import os
import sys

import klayout.db as db
import klayout.lay as lay

ORDER = [14, 12, 10, 8, 6, 4, 2, 0, 1, 3, 5, 7, 9, 11, 13, 15]  # unit in each site, as drawn
PITCH = 11.5
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20)}
CAPTION = (65535, 0)

source, target = sys.argv[1], sys.argv[2]
run = sys.argv[3]

layout = db.Layout()
layout.read(source)
top = layout.top_cell()
box = top.bbox()
caption = f"sink_array, drawn layout ({run}); {box.width() / 1000:.1f} x {box.height() / 1000:.1f} um"
texts = top.shapes(layout.layer(*CAPTION))
texts.insert(db.Text(caption, db.Trans(box.left, box.bottom - 4000)))
for site, name in enumerate(["D", *map(str, ORDER), "D"]):
    texts.insert(db.Text(name, db.Trans(int((site + 0.4) * PITCH * 1000), box.top + 1000)))

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "1")
view.set_config("default-text-size", "3.5")
view.set_config("text-color", "#000000")
view.set_config("apply-text-trans", "false")
view.set_config("no-stipple", "false")
index = view.show_layout(layout, False)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.add_missing_layers()

layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    visible = (node.source_layer, node.source_datatype) in SHOWN | {CAPTION}
    node.visible = visible
    if (node.source_layer, node.source_datatype) == CAPTION:
        node.frame_color = node.fill_color = 0x000000
    layer.next()

view.max_hier()
view.zoom_box(db.DBox(box.left / 1000 - 2, box.bottom / 1000 - 7, box.right / 1000 + 2, box.top / 1000 + 6))
view.save_image(target, 1100, 860)
