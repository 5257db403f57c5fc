# Sampler core picture
#
# Run with: klayout -zz -rd gds=GDS -rd png=PNG -r layout/picture.py

import os

import pya

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 640

# Load the layout with the kit's colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LAYER_PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()

# Keep the height in proportion to the cell
box = view.active_cellview().cell.dbbox()
height = int(WIDTH * box.height() / box.width())
print(f"picture: {box.width():.1f} x {box.height():.1f} um into {WIDTH} x {height} pixels")
view.save_image(png, WIDTH, height)
