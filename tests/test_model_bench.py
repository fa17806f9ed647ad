import numpy as np
import pytest

from benches.model import Curves, bracketing_bands, trimmed_loops

POINTS = (0.15, 0.20, 0.25, 0.30, 0.35)
FREF = 250e6


def ladder(top=7.0e9, step=0.10, kvco=-4.0e9):
    return {band: [top / (1 + step) ** band + kvco * (v - 0.25) for v in POINTS] for band in range(16)}


def test_curve_fit_slope_and_lock_voltage():
    curves = Curves(POINTS, ladder())
    assert curves(3, 0.25) == pytest.approx(7.0e9 / 1.1 ** 3)
    assert curves.slope(3, 0.2) == pytest.approx(-4.0e9)
    target = curves(3, 0.30)
    assert curves.lock_voltage(3, target) == pytest.approx(0.30)
    assert curves.lock_voltage(3, 20e9) is None


def test_bracketing_bands_hold_the_target():
    curves = Curves(POINTS, ladder())
    bands = bracketing_bands(curves, 4.0e9, 0.15, 0.35)
    assert bands
    for band in bands:
        assert curves(band, 0.35) * 1.01 <= 4.0e9 <= curves(band, 0.15) * 0.99


def test_trim_follows_kvco():
    icp = {code: [30e-6 * 1.03 ** code] * len(POINTS) for code in range(16)}
    product = 40e-6 * 4.0e9 / 16
    steep = trimmed_loops(Curves(POINTS, ladder(kvco=-4.0e9)), icp, (0.15, 0.25, 0.35), 16, FREF, product)
    gentle = trimmed_loops(Curves(POINTS, ladder(kvco=-3.0e9)), icp, (0.15, 0.25, 0.35), 16, FREF, product)
    assert steep and gentle
    assert max(abs(entry["error"]) for entry in steep) < 0.05
    assert min(entry["code"] for entry in gentle) > max(entry["code"] for entry in steep)
    assert all(entry["kvco"] > 0 for entry in steep)


def test_unreachable_target_gives_no_loop():
    icp = {code: [40e-6] * len(POINTS) for code in range(16)}
    assert trimmed_loops(Curves(POINTS, ladder(top=3.0e9)), icp, (0.15, 0.25, 0.35), 16, FREF, 1.0) == []
