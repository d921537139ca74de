"""Plot a drawn cell's GDS to a PNG with the layers that show the floorplan."""

import argparse
import os
import sys

import klayout.lay as lay

# SKY130 GDS layer, datatype, fill colour, dither pattern
LAYERS = [
    ((64, 20), 0x9fd39f, 1, "nwell"),
    ((65, 20), 0x3cb44b, 0, "diff"),
    ((65, 44), 0x2e8b57, 0, "tap"),
    ((66, 20), 0xe6194b, 0, "poly"),
    ((67, 20), 0x8c6bb1, 2, "li1"),
    ((68, 20), 0x4363d8, 3, "met1"),
    ((69, 20), 0xf58231, 4, "met2"),
    ((70, 20), 0x911eb4, 5, "met3"),
    ((89, 44), 0xbfa000, 2, "capm"),
    ((71, 20), 0x46f0f0, 5, "met4"),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/comparator.gds")
    parser.add_argument("png", nargs="?", default="doc/comparator_layout.png")
    parser.add_argument("--width", type=int, default=800)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    # The top cell carries the name of its file.
    expected = os.path.splitext(os.path.basename(args.gds))[0]
    if top is None or top.name != expected:
        sys.exit(f"{args.gds}: the top cell is not {expected}")

    for (layer, datatype), colour, pattern, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = False
        view.insert_layer(view.end_layers(), props)

    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px, {box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    main()
