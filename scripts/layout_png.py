"""Draw a GDS as a PNG with the kit's layer colours: layout_png.py GDS PNG [--width PIXELS]."""

import argparse
import sys

import klayout.lay as lay

# drawing layers only, lowest first
COLOURS = {
    (31, 0): 0xc0c0c0, (44, 0): 0xe0d0a0, (1, 0): 0x00a000, (14, 0): 0xd0a000, (5, 0): 0xd00000,
    (8, 0): 0x0000ff, (10, 0): 0x8000c0, (30, 0): 0x00a0a0, (50, 0): 0xa06000, (67, 0): 0x606060,
    (36, 0): 0xff8080, (126, 0): 0xc08000, (134, 0): 0x006000,
}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.clear_layers()
    for (number, datatype), colour in COLOURS.items():
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = node.frame_color = colour
        node.dither_pattern = 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
