#!/usr/bin/env python3
"""Picture of the routed logic (cells and routing) from a flow run's GDS, through KLayout's Python module."""

import argparse
import os
import pathlib
import sys

# KLayout's module lives in the flow's own Python ($PYTHON_EXE), not in the project's
try:
    import klayout.lay as lay
except ImportError:
    sys.exit("plot_layout: the klayout module is missing; run this with $PYTHON_EXE")

LAYER_PROPERTIES = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms/asap7/KLayout/asap7.lyp"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="6_final.gds of a flow run")
    parser.add_argument("--out", required=True, help="PNG to write")
    parser.add_argument("--pixels", type=int, default=900, help="width and height of the picture")
    args = parser.parse_args()

    gds = pathlib.Path(args.gds)
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds} is missing")
    if not LAYER_PROPERTIES.is_file():
        sys.exit(f"plot_layout: the kit's layer properties {LAYER_PROPERTIES} are missing")

    view = lay.LayoutView()
    view.load_layout(str(gds), str(LAYER_PROPERTIES), True)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    out = pathlib.Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), args.pixels, args.pixels)
    if not out.is_file() or out.stat().st_size == 0:
        sys.exit(f"plot_layout: no picture written to {out}")
    print(f"layout_png_kb = {out.stat().st_size / 1024:.0f}")


if __name__ == "__main__":
    main()
