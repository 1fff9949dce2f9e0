"""KLayout Python: a PNG picture of a cell's GDS, for the docs.

    klayout -zz -r daelith/views/picture.py -rd gds=build/gds/CELL.gds -rd png=docs/pictures/CELL.png
"""
import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (gds and png come from -rd)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 600)  # noqa: F821
