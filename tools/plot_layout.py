"""Draws a GDS cell with the kit's KLayout layer colours into a PNG (doc/core_layout.png)."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
    arguments = parser.parse_args()

    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(arguments.gds)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(arguments.png, arguments.size, arguments.size)


if __name__ == "__main__":
    main()
