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
    ap.add_argument("--size", type=int, default=640)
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
    view.zoom_fit()
    view.save_image(args.png, args.size, args.size)
    print(f"png = {args.png} ({os.path.getsize(args.png)} bytes)")


if __name__ == "__main__":
    main()
