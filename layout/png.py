# Generates the layout pictures in doc/: klayout -zz -r layout/png.py -rd gds=GDS -rd png=PNG
import os

import pya

WIDTH = 800
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
# Marker and recognition layers of the PCells that only clutter the picture
HIDDEN = {(51, 0), (63, 0), (40, 0), (189, 0), (129, 0)}

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")  # noqa: F821 (given with -rd)
view.load_layer_props(PROPERTIES)
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN:
        layer.visible = False
box = view.cellview(0).cell.dbbox()
view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
height = round(WIDTH * box.height() / box.width())
view.save_image(png, WIDTH, height)  # noqa: F821 (given with -rd)
