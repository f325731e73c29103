"""Draw a picture of a GDS layout with KLayout, for the documents."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# drawn layers, bottom first: (layer, datatype, colour, dither pattern); pattern 1 is hollow
LAYERS = [
    (31, 0, 0x9cc8a8, 1),
    (1, 0, 0x4caf50, 0),
    (5, 0, 0xd32f2f, 0),
    (8, 0, 0x1e88e5, 0),
    (10, 0, 0x8e24aa, 0),
    (30, 0, 0xf57c00, 0),
    (50, 0, 0x00897b, 0),
    (67, 0, 0x6d4c41, 1),
    (36, 0, 0x212121, 1),
    (126, 0, 0xfbc02d, 1),
]


def plot(gds, png, width, height):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")
    present = {(info.layer, info.datatype) for info in layout.layer_infos()}
    if (1, 0) not in present:
        raise ValueError(f"{gds} holds no active area")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--height", type=int, default=560)
    args = parser.parse_args(argv)
    if not args.gds.is_file():
        print(f"no layout at {args.gds}", file=sys.stderr)
        return 1
    try:
        plot(args.gds, args.png, args.width, args.height)
    except (RuntimeError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
