#------------------------------------------------------------------------------
# render.py   layout picture for the documents
#------------------------------------------------------------------------------
# Run as: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()

layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
view.load_layer_props(layers)

view.zoom_fit()
view.save_image(png, 600, 1160)
