#!/usr/bin/env python3
"""Layout picture

Renders a GDS file to a PNG with KLayout's default layer colours.
Run it with the Python that has the klayout module ($PYTHON_EXE).
"""
import argparse

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=1100)
    arguments = parser.parse_args()

    # load the whole hierarchy on a white background
    view = lay.LayoutView()
    view.load_layout(arguments.gds, True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    # write the picture
    view.save_image(arguments.png, arguments.width, arguments.height)
    print(f"wrote {arguments.png}")


if __name__ == "__main__":
    main()
