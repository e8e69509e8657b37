#!/usr/bin/env python3
"""Layout picture"""

import os
import sys

import klayout.lay as lay


def main(argv):
    if len(argv) != 2:
        print("usage: layout_png.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, png = argv
    if not os.path.isfile(gds):
        print(f"layout_png.py: {gds} not found; run make layout first", file=sys.stderr)
        return 1

    # draw every level with the PDK's layer colours
    props = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()

    # save a small picture
    view.save_image(png, 900, 800)
    print(f"layout_png.py: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
