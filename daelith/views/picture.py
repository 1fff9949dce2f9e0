"""KLayout Python: a PNG picture of a cell's GDS, for the docs.

    klayout -zz -r daelith/views/picture.py -rd gds=build/gds/CELL.gds -rd png=docs/pictures/CELL.png
    [-rd size=480x1000]   (width x height in pixels; default 900x600)
"""
import pya

width, height = (int(v) for v in globals().get("size", "900x600").split("x"))
view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821 (gds and png come from -rd)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(png, width, height)  # noqa: F821
