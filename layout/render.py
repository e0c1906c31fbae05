"""Renders the drawn core's GDS to the PNG in doc/ (make layout and scripts/datasheet_plots.py run this)."""

import sys

import klayout.lay as lay

gds, png = sys.argv[1:3]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
