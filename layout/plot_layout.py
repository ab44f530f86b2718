# Layout picture

import os

import pya

WIDTH, HEIGHT = 960, 620

# gds and png come from KLayout's command line:
# klayout -zz -rd gds=GDS -rd png=PNG -r layout/plot_layout.py
properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# draw every layer of the flat cell in the kit's colours
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()

view.save_image(png, WIDTH, HEIGHT)
print(f"plot_layout: {gds} drawn to {png}")
