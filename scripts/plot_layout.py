#!/usr/bin/env python3
"""Draw a GDS into a PNG with the kit's layer colours (writes doc/column_layout.png)."""
import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=500)
    parser.add_argument("--height", type=int, default=1400)
    args = parser.parse_args()
    if not os.path.isfile(args.gds):
        sys.exit(f"no layout {args.gds}")
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
