# Routed controller plot

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

SIZE = 600

# Layer, datatype, colour and stipple of each drawn layer, bottom first
LAYERS = (
    ("li1", 67, 20, 0xc8c8c8, 1),
    ("met1", 68, 20, 0x3060e0, 5),
    ("met2", 69, 20, 0xe03030, 9),
    ("met3", 70, 20, 0x20a040, 5),
    ("met4", 71, 20, 0x9040c0, 9),
    ("met5", 72, 20, 0xe0a000, 5),
)


def main(gds, png):
    gds = Path(gds)
    if not gds.is_file():
        sys.exit(f"plot: {gds} is missing, run the flow first")

    view = lay.LayoutView()
    view.load_layout(str(gds), False)

    # Show the cells and every routing layer
    for name, layer, datatype, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    # Save a small image
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(str(png), SIZE, SIZE, 0, 0, 0, db.DBox(), False)
    print(f"plot: {gds} drawn to {png}, {Path(png).stat().st_size // 1024} kB")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py GDS PNG")
    main(*sys.argv[1:])
