#!/usr/bin/env python3
"""Layout picture"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width, layers):
    # read the layout and refuse one with no single top cell
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{gds} has an empty top cell")

    # show every level with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    if layers:
        view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    height = max(64, round(width * box.height() / box.width()))
    partial = png + ".part"
    view.save_image(partial, width, height)
    if not os.path.getsize(partial):
        raise ValueError("KLayout wrote an empty picture")
    os.replace(partial, png)
    print(f"wrote {png}: {width} x {height} pixels of {box.width():.1f} x {box.height():.1f} um ({tops[0].name})")


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS layout as a PNG picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1400, help="picture width in pixels")
    parser.add_argument("--layers", default=os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                                         "sky130A/libs.tech/klayout/tech/sky130A.lyp"),
                        help="KLayout layer properties; an empty string uses KLayout's own colours")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_png: no layout {args.gds}")
    if args.layers and not os.path.isfile(args.layers):
        sys.exit(f"layout_png: no layer properties {args.layers}")
    print(f"reading {args.gds}")
    try:
        render(args.gds, args.png, args.width, args.layers)
    except Exception as error:
        sys.exit(f"layout_png: {error}")


if __name__ == "__main__":
    main()
