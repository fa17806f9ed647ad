import numpy as np
import pytest

from jonspan import design
from jonspan.lockpoint import LockPointError, RingCurves, design_clamp, find

POINTS = design.VTUNE_POINTS
FREF = 250e6


def ladder(top=7.0e9, step=0.09, kvco=-4.0e9, curvature=2e9):
    return {band: [top / (1 + step) ** band + kvco * (v - 0.30) + curvature * (v - 0.30) ** 2 for v in POINTS]
            for band in range(16)}


def test_curve_fit_slope_lock_voltage_and_coefficients():
    curves = RingCurves(frequencies=ladder())
    assert curves(3, 0.30) == pytest.approx(7.0e9 / 1.09 ** 3)
    assert curves.slope(3, 0.34) == pytest.approx(-4.0e9 + 2 * 2e9 * 0.04)
    target = curves(3, 0.33)
    assert curves.lock_voltage(3, target) == pytest.approx(0.33)
    assert curves.lock_voltage(3, 20e9) is None
    k2, k1, f0 = curves.coefficients(3, 0.33)
    assert f0 == pytest.approx(target)
    assert k1 == pytest.approx(curves.slope(3, 0.33))
    assert k2 == pytest.approx(2e9)


def test_find_keeps_a_band_that_reaches_the_target():
    curves = RingCurves(frequencies=ladder())
    point = find(curves, 16, FREF, design_clamp())
    assert curves(point.band, point.vlock) == pytest.approx(4.0e9, rel=1e-9)
    assert design.VTUNE_WINDOW[0] <= point.vlock <= design.VTUNE_WINDOW[1]
    assert point.kvco == pytest.approx(curves.slope(point.band, point.vlock))
    assert point.kvco < 0


def test_find_fails_where_no_band_reaches():
    with pytest.raises(LockPointError):
        find(RingCurves(frequencies=ladder(top=3.0e9)), 16, FREF, design_clamp())


def test_curves_reject_garbled_input():
    bad = ladder()
    bad[4] = bad[4][:-1]
    with pytest.raises(LockPointError):
        RingCurves(frequencies=bad)
    bad = ladder()
    bad[5][2] = np.nan
    with pytest.raises(LockPointError):
        RingCurves(frequencies=bad)
    with pytest.raises(LockPointError):
        RingCurves()
    with pytest.raises(LockPointError):
        RingCurves(frequencies={0: ladder()[0]}).fit(1)


def test_an_s_shaped_curve_keeps_its_slope():
    # f = f0 + k1 u + k3 u^3 with u = v - 0.30 is steepest at vmid; with k3 = 40e9 Hz/V^3 the slope at 0.30 is
    # k1 = -6.5 GHz/V and at 0.36 it is k1 + 3 k3 0.06^2 = -6.068 GHz/V, which a parabola through the five
    # points reads about 3% off at both
    frequencies = {band: [4.0e9 / 1.09 ** band - 6.5e9 * (v - 0.30) + 40e9 * (v - 0.30) ** 3 for v in POINTS]
                   for band in range(16)}
    curves = RingCurves(frequencies=frequencies)
    assert curves.slope(2, 0.30) == pytest.approx(-6.5e9, rel=1e-9)
    assert curves.slope(2, 0.36) == pytest.approx(-6.068e9, rel=1e-9)
    k2, k1, _ = curves.coefficients(2, 0.36)
    assert k2 == pytest.approx(3 * 40e9 * 0.06, rel=1e-9)
    target = curves(2, 0.27)
    assert curves.lock_voltage(2, target) == pytest.approx(0.27, abs=1e-9)
