# ==========================================================================
# layout_png.py   picture of a drawn block for the docs
# ==========================================================================
# klayout -zz -r doc/layout_png.py -rd gds=build/gds/CELL.gds -rd png=FILE
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 600, 560)
