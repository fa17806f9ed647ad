"""doc/plots/layout.png: the routed pll_ctrl from the flow's GDS, its metals in colours of our own.

Run by `make layout-plot` with the klayout module of $PYTHON_EXE, after `make flow`.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# asap7 GDS layer, colour; the kit's own layer file draws every metal in near-white
LAYERS = [
    ("BOUNDARY", 100, 0, 0xc8c8c8),
    ("M1", 19, 0, 0x7f7f7f),
    ("M2", 20, 0, 0x1f77b4),
    ("M3", 30, 0, 0xd62728),
    ("M4", 40, 0, 0x2ca02c),
    ("M5", 50, 0, 0x9467bd),
    ("M6", 60, 0, 0xff7f0e),
    ("M7", 70, 0, 0x17becf),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=700)
    args = parser.parse_args()
    if not args.gds.is_file():
        print(f"layout plot: no GDS at {args.gds}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1 if name == "BOUNDARY" else 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(str(args.png), args.pixels, args.pixels, 1, 1, 0, db.DBox(), False)
    print(f"layout plot: {args.png} from {args.gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
