# ----------------------------------------------------------------------------
# render.py    Picture of a GDS with the kit's layer colours
# ----------------------------------------------------------------------------

# Run as: klayout -zz -r render.py -rd gds=IN.gds -rd png=OUT.png
# KLAYOUT_PATH must hold the kit's klayout folder for the sg13g2 technology.

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, "sg13g2")
view.max_hier()
view.zoom_fit()
view.save_image(png, 1400, 700)
