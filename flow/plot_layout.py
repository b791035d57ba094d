"""Routed logic layout plot"""

import sys
from pathlib import Path

import klayout.lay as lay

SIZE = 640

# Metal layers of asap7's GDS, lowest first, with their colours
METALS = (
    ("M1", "19/0", 0x808080),
    ("M2", "20/0", 0x3060ff),
    ("M3", "30/0", 0x20c040),
    ("M4", "40/0", 0xff4040),
    ("M5", "50/0", 0xffc000),
    ("M6", "60/0", 0xd040ff),
    ("M7", "70/0", 0x00d0d0),
)


def main():
    if len(sys.argv) != 3:
        print("usage: plot_layout.py GDS PNG", file=sys.stderr)
        return 2
    gds, png = (Path(argument) for argument in sys.argv[1:])
    if not gds.is_file():
        print(f"no layout at {gds}", file=sys.stderr)
        return 1

    # Show the metals alone, so that the routing reads
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), False)
    view.clear_layers()
    for name, source, colour in METALS:
        layer = lay.LayerPropertiesNode()
        layer.name = name
        layer.source = f"{source}@1"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = 2
        view.insert_layer(view.end_layers(), layer)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), SIZE, SIZE)
    print(f"wrote {png}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
