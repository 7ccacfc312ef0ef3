# Layout picture for the documents
# klayout -zz -rd cell=vco_bank -r layout/picture.py writes doc/CELL.png from build/gds/CELL.gds

import os

import pya

LONGEST = 900
HIDDEN = {(51, 0), (63, 0)}

gds = f"build/gds/{cell}.gds"
png = f"doc/{cell}.png"
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)

# Device annotations and heat markers of the kit's cells
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) in HIDDEN:
        node.visible = False
    layers.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(2, 2)
scale = LONGEST / max(box.width(), box.height())
width, height = round(scale * box.width()), round(scale * box.height())
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
print(f"{png}: {width} by {height} pixels from {gds}")
