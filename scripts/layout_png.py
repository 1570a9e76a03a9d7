import os

import pya

WIDTH = 800
layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# gds, cell and png are given on the command line with klayout -rd.
view = pya.LayoutView()
view.load_layout(gds, True)
layout = view.active_cellview().layout()
top = layout.cell(cell)
if top is None:
    raise RuntimeError(f"{gds} holds no cell {cell}")
view.active_cellview().cell = top
view.load_layer_props(layer_properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()

box = top.dbbox()
height = max(100, min(1600, round(WIDTH * box.height() / box.width())))
view.save_image(png, WIDTH, height)
if not os.path.isfile(png) or os.path.getsize(png) == 0:
    raise RuntimeError(f"no image written to {png}")
print(f"{png}: {cell}, {box.width():.2f} x {box.height():.2f} um, {os.path.getsize(png)} bytes")
