import os
import sys

import klayout.db as db
import klayout.lay as lay

SIZE = 900

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/sm_array.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sm_array_layout.png"

view = lay.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Magic's low tap density marker covers the middle of any large top cell
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current().dup()
    if (props.source_layer, props.source_datatype) == (81, 14):
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

# Whole array, at the aspect of its bounding box
box = view.active_cellview().cell.dbbox()
height = int(SIZE * box.height() / box.width())
view.zoom_box(box.enlarged(db.DVector(box.width() * 0.01, box.height() * 0.01)))
view.save_image(png, SIZE, height)
