#!/usr/bin/env python3
# SCARF core picture

import argparse
import os
import sys

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="draw the built core GDS as a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--height", type=int, default=1400, help="picture height in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # Keep the core's aspect ratio, so that the picture has no empty margins
    box = view.active_cellview().cell.dbbox()
    width = max(200, round(args.height * box.width() / box.height()))
    view.save_image(args.png, width, args.height)
    size = os.path.getsize(args.png)
    print(f"wrote {args.png}: {width} x {args.height} pixels, {size // 1024} kB")
    if size > 300 * 1024:
        sys.exit(f"{args.png} is over 300 kB; draw it smaller with --height")


if __name__ == "__main__":
    main()
