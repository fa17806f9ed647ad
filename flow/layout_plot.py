"""doc/plots/layout.png: the routed pll_ctrl from the GDS of `make flow`, drawn by `make layout-plot`.

$PYTHON_EXE has the klayout module but no matplotlib, and python3 the reverse, so the plot is made in two
steps that import their own: render (KLayout draws the metals over the layout's bounding box) and compose
(matplotlib adds axes in um, the legend and the title).
"""

import argparse
import io
import json
import subprocess
import sys
from itertools import combinations
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_INPUTS = ["rtl", "flow/config.mk", "flow/constraint.sdc"]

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

# Hollow for the boundary, a light hatch for the metals
BOUNDARY_PATTERN = 1
METAL_PATTERN = 5

# The PNG is cut to a fixed palette to keep it well under 200 kB: the metals' colours, their tints, their
# pairs' mixes and greys. An adaptive palette merges the metals' colours and spoils the legend.
TINTS = (1.0, 0.75, 0.5, 0.25)
GREYS = 16


def render(gds, image, pixels):
    """KLayout's drawing of the metals over the top cell's bounding box, and that box in um beside it."""
    import klayout.db as db
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(str(gds), False)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.clear_layers()
    for name, layer, datatype, colour in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = BOUNDARY_PATTERN if name == "BOUNDARY" else METAL_PATTERN
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    box = view.cellview(0).layout().top_cell().dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ValueError(f"{gds} has an empty top cell")
    # the image takes the box's aspect, so that its pixels span the box exactly
    scale = pixels / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)
    image.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(image), width, height, 1, 1, 0, box, False)
    extent = {"gds": str(gds), "left_um": box.left, "right_um": box.right, "bottom_um": box.bottom,
              "top_um": box.top}
    image.with_suffix(".json").write_text(json.dumps(extent, indent=1) + "\n")
    return extent


def flow_commit():
    """The last commit that changed the flow's inputs, marked when the tree differs from it."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", *FLOW_INPUTS], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *FLOW_INPUTS], cwd=ROOT, check=True,
                                 capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise ValueError(f"git cannot name the flow's commit ({error}); give --run") from None
    if not commit:
        raise ValueError("git finds no commit of the flow's inputs; give --run")
    return commit + (" with uncommitted changes" if changed else "")


def palette():
    """Flat RGB list of the PNG's colours."""

    def rgb(colour):
        return [(colour >> shift) & 255 for shift in (16, 8, 0)]

    def mix(first, second, share):
        return [round(share * a + (1 - share) * b) for a, b in zip(first, second)]

    white, black = [255, 255, 255], [0, 0, 0]
    colours = [white, black] + [[round(255 * step / (GREYS - 1))] * 3 for step in range(1, GREYS - 1)]
    layers = [rgb(colour) for _, _, _, colour in LAYERS]
    colours += [mix(colour, white, tint) for colour in layers for tint in TINTS]
    colours += [mix(first, second, 0.5) for first, second in combinations(layers[1:], 2)]
    return [value for colour in colours for value in colour]


def figure_of(image, title):
    """The rendered image on axes in um over its bounding box, with a legend of the metals."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch

    extent = json.loads(image.with_suffix(".json").read_text())
    box = [extent[key] for key in ("left_um", "right_um", "bottom_um", "top_um")]
    figure, axes = plt.subplots(figsize=(7.0, 5.8), dpi=100)
    axes.imshow(plt.imread(image), extent=box, origin="upper", interpolation="antialiased")
    axes.set_xlabel("x (µm)")
    axes.set_ylabel("y (µm)")
    axes.set_title(title, fontsize=9)
    handles = [Patch(facecolor="none" if name == "BOUNDARY" else f"#{colour:06x}", edgecolor=f"#{colour:06x}",
                     label=name.lower() if name == "BOUNDARY" else name)
               for name, _, _, colour in reversed(LAYERS)]
    axes.legend(handles=handles, loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
    figure.tight_layout()
    return figure


def compose(image, png, run):
    """The plot with a title naming the run, cut to the fixed palette, the title in the PNG's text too."""
    title = f"Routed pll_ctrl on asap7, {run}"
    figure = figure_of(image, title)
    import matplotlib.pyplot as plt
    from PIL import Image, PngImagePlugin

    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    plt.close(figure)
    buffer.seek(0)

    text = PngImagePlugin.PngInfo()
    text.add_text("Title", title)
    fixed = Image.new("P", (1, 1))
    fixed.putpalette(palette())
    with Image.open(buffer) as drawn:
        small = drawn.convert("RGB").quantize(palette=fixed, dither=Image.Dither.NONE)
        small.save(png, optimize=True, pnginfo=text)
    return png


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    steps = parser.add_subparsers(dest="step", required=True)
    first = steps.add_parser("render", help="draw the GDS with KLayout ($PYTHON_EXE)")
    first.add_argument("gds", type=Path)
    first.add_argument("image", type=Path, help="the drawing, with its bounding box beside it as .json")
    first.add_argument("--pixels", type=int, default=1000)
    second = steps.add_parser("compose", help="add axes, legend and title with matplotlib (python3)")
    second.add_argument("image", type=Path)
    second.add_argument("png", type=Path)
    second.add_argument("--run", help="how the title names the run (default: make flow of rtl/ at its commit)")
    args = parser.parse_args()

    try:
        if args.step == "render":
            if not args.gds.is_file():
                raise ValueError(f"no GDS at {args.gds}; run make flow first")
            extent = render(args.gds, args.image, args.pixels)
            print(f"layout plot: {args.image} from {args.gds}, {extent['right_um'] - extent['left_um']:.2f} by "
                  f"{extent['top_um'] - extent['bottom_um']:.2f} um")
        else:
            for source in (args.image, args.image.with_suffix(".json")):
                if not source.is_file():
                    raise ValueError(f"no {source}; run the render step first")
            run = args.run or f"make flow of rtl/ at {flow_commit()}, make layout-plot"
            compose(args.image, args.png, run)
            print(f"layout plot: {args.png} ({args.png.stat().st_size // 1024} kB)")
    except ImportError as error:
        print(f"layout plot: the {args.step} step cannot run under {sys.executable} ({error})", file=sys.stderr)
        return 1
    except (OSError, ValueError, KeyError) as error:
        print(f"layout plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
