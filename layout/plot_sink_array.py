# Generates doc/sink_array_layout.png from build/layout/sink_array.gds:
#   $PYTHON_EXE layout/plot_sink_array.py build/layout/sink_array.gds doc/sink_array_layout.png RUN
# where RUN names the run that made the GDS.
import os
import re
import sys

import klayout.db as db
import klayout.lay as lay

PITCH = 11.5
EN_LABEL = (68, 5)  # met1 labels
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
# COLUMN LABELS
# Each unit's number stands over its EN label, and a dummy one pitch beyond each end.
units = []
for shape in top.shapes(layout.layer(*EN_LABEL)).each():
    match = re.fullmatch(r"EN(\d+)", shape.text_string) if shape.is_text() else None
    if match:
        units.append((shape.text.x, match.group(1)))
if sorted(name for _, name in units) != sorted(map(str, range(16))):
    sys.exit(f"{source}: EN labels {sorted(name for _, name in units)}, not EN0 to EN15 once each")
units.sort()
columns = [(units[0][0] - int(PITCH * 1000), "D"), *units, (units[-1][0] + int(PITCH * 1000), "D")]
for x, name in columns:
    texts.insert(db.Text(name, db.Trans(x, box.top + 1000)))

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
