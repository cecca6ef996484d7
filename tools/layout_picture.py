"""Layout picture"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=700)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_picture: {args.gds} is missing")
    tech = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    # Load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    if os.path.isfile(tech):
        view.load_layer_props(tech)
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    print(f"layout_picture: {args.gds} -> {args.png}")
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
