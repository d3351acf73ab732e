#!/usr/bin/env python3
# Layout picture

import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 900


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py LAYOUT.gds PICTURE.png", file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    if not gds.is_file():
        print(f"layout_png: {gds} is missing", file=sys.stderr)
        return 1
    layers = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"

    # Draw every level with the kit's colours
    print(f"layout_png: reading {gds}", flush=True)
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    print(f"layout_png: wrote {png}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
