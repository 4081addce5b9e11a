"""Draw a GDS file to a PNG with the PDK's layer colours: klayout -zz -r layout/picture.py -rd gds=... -rd png=..."""

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
width = 640
view.save_image(png, width, round(width * box.height() / box.width()))
