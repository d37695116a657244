# writes a PNG of a drawn cell for the datasheet: klayout -zz -rd input=GDS -rd output=PNG -r layout/plot.py
import os

import pya

view = pya.LayoutView()
view.load_layout(input, 0)
lyp = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
if os.path.exists(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(output, 800, 800)
