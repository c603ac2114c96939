"""Draw the top cell of a GDS file into a PNG with KLayout: layout-picture.py GDS PNG"""

import sys

import klayout.lay as lay

if len(sys.argv) != 3:
    sys.exit("usage: layout-picture.py GDS PNG")
gds, png = sys.argv[1:]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 1200)
