"""Generates the PNG of a drawn block from its GDS, with the kit's layer colours.

    python3 flow/layout_png.py build/layout/ota.gds doc/img/ota_layout.png
"""

import os
import sys

import klayout.lay as lay

WIDTH = 1000


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    gds, png = sys.argv[1:]
    if not os.path.isfile(gds):
        sys.exit(f"no GDS at {gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    height = int(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
