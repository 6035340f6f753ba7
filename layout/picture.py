# Layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 1200
HEIGHT = 1500
LIMIT = 300_000

# Layers shown, bottom first, with their colours
LAYERS = [
    ("NWell", 31, 0, 0x7F7F7F),
    ("Activ", 1, 0, 0x00CC66),
    ("GatPoly", 5, 0, 0xCC0000),
    ("Cont", 6, 0, 0x333333),
    ("Metal1", 8, 0, 0x3366FF),
    ("Metal2", 10, 0, 0xCC9900),
    ("Metal3", 30, 0, 0x9933CC),
    ("Metal4", 50, 0, 0x00AAAA),
    ("Metal5", 67, 0, 0xFF6699),
]


def main(gds, png):
    if not os.path.isfile(gds):
        sys.exit(f"picture: {gds} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    view.max_hier()

    # Draw the chosen layers only, half filled so that the lower ones show
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    size = os.path.getsize(png)
    if size > LIMIT:
        sys.exit(f"picture: {png} is {size} bytes, over {LIMIT}")
    print(f"picture: wrote {png}, {size} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
