"""The routed decimator's picture: the flow's final GDS drawn by KLayout in batch mode."""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--size", type=int, default=900, help="the longer side, in pixels")
    args = ap.parse_args()
    lyp = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")
    for f in (args.gds, lyp):
        if not os.path.isfile(f):
            sys.exit(f"layout_png: no {f}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(lyp)
    # top level only: the routing and the power grid, each cell as its outline
    view.min_hier_levels = 0
    view.max_hier_levels = 1
    # the picture takes the die's shape: the column strip is tall and narrow
    box = view.active_cellview().cell.dbbox()
    w, h = box.width(), box.height()
    long_side = args.size
    short = max(120, int(long_side * min(w, h) / max(w, h) * 1.15))
    width, height = (short, long_side) if h >= w else (long_side, short)
    view.zoom_fit()
    view.save_image(args.png, width, height)
    print(f"png = {args.png} ({os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
