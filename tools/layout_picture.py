"""Layout picture"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, name, colour, dither pattern (0 solid, 1 hollow, 5 hatched)
STYLE = [
    (31, 0, "NWell", 0x9a9a9a, 1),
    (14, 0, "pSD", 0xd9a441, 1),
    (1, 0, "Activ", 0x2e9d3f, 5),
    (5, 0, "GatPoly", 0xc8202a, 5),
    (6, 0, "Cont", 0x202020, 0),
    (8, 0, "Metal1", 0x2f6fd6, 5),
    (19, 0, "Via1", 0x202020, 0),
    (10, 0, "Metal2", 0xc23bc9, 5),
    (29, 0, "Via2", 0x202020, 0),
    (30, 0, "Metal3", 0xe07a10, 5),
    (8, 25, "Metal1 text", 0x000000, 1),
    (10, 25, "Metal2 text", 0x000000, 1),
]


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS cell to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=700)
    parser.add_argument("--height", type=int, default=880)
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"layout_picture: {args.gds} is missing")

    # Load the layout with one colour for each drawn layer
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.4")
    view.set_config("text-color", "#000000")
    view.load_layout(args.gds, False)
    view.clear_layers()
    for layer, datatype, name, colour, dither in STYLE:
        node = lay.LayerPropertiesNode()
        node.source = f"{name} {layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    print(f"layout_picture: {args.gds} -> {args.png}")
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
