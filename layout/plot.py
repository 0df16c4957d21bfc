# ------------------------------------------------------------------------------
# plot.py   PNG plot of a GDS with the kit's layer colours
# ------------------------------------------------------------------------------

# $PYTHON_EXE layout/plot.py GDS LYP PNG WIDTH

import sys

import klayout.lay as lay

gds, layers, png, width = sys.argv[1], sys.argv[2], sys.argv[3], int(sys.argv[4])

view = lay.LayoutView()
view.load_layout(gds)
view.load_layer_props(layers)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.save_image(png, width, width)
