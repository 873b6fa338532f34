"""Picture of the rx_core layout"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 900


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render.py LAYOUT.gds PICTURE.png")
    gds, png = sys.argv[1:]

    # load the layout with the PDK's colours, every level shown
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the layout's aspect ratio
    box = view.cellview(0).cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)
    print(f"render: {png}, {WIDTH} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
