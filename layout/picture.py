# Layout picture for the documents
# klayout -zz -rd cell=vco_bank -r layout/picture.py writes doc/CELL.png from build/gds/CELL.gds

import os

import pya

WIDTH = 480
HEIGHT = 900

gds = f"build/gds/{cell}.gds"
png = f"doc/{cell}.png"
properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"{png}: {WIDTH} by {HEIGHT} pixels from {gds}")
