import importlib.util
import json

import pytest
from PIL import Image

from jonspan.spice import ROOT

spec = importlib.util.spec_from_file_location("layout_plot", ROOT / "flow" / "layout_plot.py")
layout_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_plot)


def colour(name):
    value = next(colour for layer, _, _, colour in layout_plot.LAYERS if layer == name)
    return ((value >> 16) & 255, (value >> 8) & 255, value & 255)


def rendering(tmp_path, width=40, height=20):
    """A render step's output: M3 on the left half and M2 on the right, over a 20 by 10 um box."""
    image = tmp_path / "render.png"
    picture = Image.new("RGB", (width, height), (255, 255, 255))
    for x in range(width):
        for y in range(height):
            picture.putpixel((x, y), colour("M3") if x < width // 2 else colour("M2"))
    picture.save(image)
    extent = {"gds": "6_final.gds", "left_um": 0.0, "right_um": 20.0, "bottom_um": 0.0, "top_um": 10.0}
    image.with_suffix(".json").write_text(json.dumps(extent))
    return image


def test_palette_holds_every_layer_colour_exactly():
    flat = layout_plot.palette()
    colours = {tuple(flat[index:index + 3]) for index in range(0, len(flat), 3)}
    assert len(flat) <= 768
    for name, *_ in layout_plot.LAYERS:
        assert colour(name) in colours


def test_compose_keeps_the_metals_colours_and_names_the_run(tmp_path):
    png = layout_plot.compose(rendering(tmp_path), tmp_path / "layout.png", "make flow of rtl/ at 0123abc")
    with Image.open(png) as drawn:
        assert drawn.text["Title"] == "Routed pll_ctrl on asap7, make flow of rtl/ at 0123abc"
        found = {pixel for _, pixel in drawn.convert("RGB").getcolors(1 << 16)}
    # the drawing and the legend in their own colours, not merged by the palette
    for name in ("M2", "M3", "M7"):
        assert colour(name) in found


def test_axes_span_the_bounding_box_in_micrometres(tmp_path):
    import matplotlib.pyplot as plt

    figure = layout_plot.figure_of(rendering(tmp_path), "title")
    axes = figure.axes[0]
    assert axes.get_xlim() == pytest.approx((0.0, 20.0))
    assert axes.get_ylim() == pytest.approx((0.0, 10.0))
    assert axes.get_images()[0].get_extent() == pytest.approx([0.0, 20.0, 0.0, 10.0])
    assert [text.get_text() for text in axes.get_legend().get_texts()] == \
        ["M7", "M6", "M5", "M4", "M3", "M2", "M1", "boundary"]
    plt.close(figure)


def test_compose_needs_the_bounding_box(tmp_path):
    image = rendering(tmp_path)
    image.with_suffix(".json").unlink()
    with pytest.raises(FileNotFoundError):
        layout_plot.compose(image, tmp_path / "layout.png", "run")
    image.with_suffix(".json").write_text(json.dumps({"left_um": 0.0, "right_um": 20.0}))
    with pytest.raises(KeyError):
        layout_plot.compose(image, tmp_path / "layout.png", "run")
