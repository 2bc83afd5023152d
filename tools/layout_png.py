# run as: klayout -zz -r tools/layout_png.py -rd gds=GDS -rd png=PNG
import os

import klayout.db as db
import klayout.lay as lay

PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
WIDTH = 800

view = lay.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(PROPERTIES)
view.max_hier()

# the text layers clutter a small picture
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if node.source_datatype in (25, 2):
        node.visible = False
        view.set_layer_properties(layer, node)
    layer.next()

view.zoom_fit()
box = view.box()
height = max(200, int(WIDTH * box.height() / box.width()))
view.save_image(png, WIDTH, min(height, 1200))
