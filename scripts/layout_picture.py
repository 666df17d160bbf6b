"""PNG of a drawn cell, with the kit's layer colours."""

import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 800


def main(arguments):
    if len(arguments) != 2:
        print("usage: layout_picture.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    layout, picture = arguments
    if not os.path.isfile(layout):
        print(f"layout_picture: no layout at {layout}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(layout, 0)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
