"""PNG of a built GDS for doc/plots, drawn with KLayout's layout view (run with $PYTHON_EXE, which has klayout)."""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# sky130 drawing layers: diffusion, poly, local interconnect, metals 1 to 5, MIM top plate, n-well
LAYERS = {
    "64/20": 0x8080ff,
    "65/20": 0x00a000,
    "66/20": 0xc00000,
    "67/20": 0xa0a0a0,
    "68/20": 0x3060ff,
    "69/20": 0xe000e0,
    "70/20": 0x00c8c8,
    "71/20": 0xffa000,
    "72/20": 0xffe060,
    "89/44": 0x804000,
}
STIPPLED = {"64/20", "65/20", "66/20"}


def draw(gds, png, width, height):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds} does not exist: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for source, color in LAYERS.items():
        properties = lay.LayerProperties()
        properties.source = f"{source}@1"
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 5 if source in STIPPLED else 1
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return view.cellview(0).layout().top_cell().dbbox()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--height", type=int, default=800)
    arguments = parser.parse_args(argv)
    box = draw(arguments.gds, arguments.png, arguments.width, arguments.height)
    print(f"{arguments.png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
