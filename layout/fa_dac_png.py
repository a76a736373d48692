#!/usr/bin/env python3
# ==============================================================================
# fa_dac_png.py   picture of the fa_dac layout for the documents
# ==============================================================================

import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS as a PNG.")
    parser.add_argument("--gds", default="build/gds/fa_dac.gds")
    parser.add_argument("--output", default="doc/fa_dac_layout.png")
    parser.add_argument("--size", type=int, default=900, help="pixels a side")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.save_image(args.output, args.size, args.size)


if __name__ == "__main__":
    main()
