import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(arguments):
    if len(arguments) != 4:
        print("usage: layout_png.py GDS PNG WIDTH HEIGHT", file=sys.stderr)
        return 2
    gds, png, width, height = arguments
    if not os.path.isfile(gds):
        print(f"layout_png: no layout {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, int(width), int(height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
