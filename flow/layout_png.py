"""Generates a layout PNG for the docs from a drawn block's GDS.

usage: python3 flow/layout_png.py LAYOUT.gds IMAGE.png

The kit's layer properties give the colours. The image is drawn at a fixed
width and every layer shown, so two runs on the same GDS give the same PNG.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# markers and implants, which only hide the drawing
HIDDEN = {(189, 4), (111, 0), (52, 0), (14, 0), (7, 0), (28, 0)}


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"layout_png: no layout {gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    # device labels of the generators' cells would bury the block's ports
    for cell in layout.each_cell():
        if cell.cell_index() == top.cell_index():
            continue
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)

    view.show_layout(layout, True)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), PROPERTIES)
    if os.path.isfile(properties):
        view.load_layer_props(properties)
    view.max_hier()

    box = top.dbbox()
    box = box.enlarged(0.02 * box.width(), 0.02 * box.width())
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.resize(WIDTH, height)
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
