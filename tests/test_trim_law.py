import io
import math

import pytest

from jonspan import calibration, design, ring_curves, trim_law


def straight(setting="tt"):
    """Straight bands 10% apart with a 16% fine range, so that KVCO is the chord's slope everywhere."""
    return ring_curves.RingCurves(ring_curves.Setting(setting, 1.0),
                                  {band: [(v, 4.4e9 / 1.1 ** band * (1 - (v - 0.30))) for v in design.VTUNE_POINTS]
                                   for band in range(16)})


def test_law_is_geometric_about_the_reset_code():
    ratios = trim_law.law(1.075, 3)
    assert len(ratios) == 16 and ratios[3] == 1.0
    assert ratios[0] == pytest.approx(1.075 ** -3) and ratios[15] == pytest.approx(1.075 ** 12)
    assert ratios[15] / ratios[0] == pytest.approx(1.075 ** 15)


def test_code_for_matches_the_twin():
    for c_lo, c_hi, n in ((1400, 1150, 10), (2200, 1900, 16), (1700, 1420, 12), (2180, 1960, 16)):
        slope = calibration.corrected_slope(c_lo, c_hi, n).slope
        assert trim_law.code_for(slope, n, design.TRIM_RATIOS) == calibration.trim_from_counts(c_lo, c_hi, n)


def test_error_of_a_straight_ring(monkeypatch):
    one = calibration.ONE
    monkeypatch.setattr(calibration, "CURVATURE_FX", (one, 0, 0, 0, 0, 0))
    ring = ring_curves.Scaled(straight())
    case = trim_law.Case("straight N=16", "corners", ring, 16)
    point = trim_law.lock_point(case)
    vlock = ring.lock_voltage(point.band, 16 * design.FREF)
    need = design.target_product() * 16 / (design.SIZED.icp * abs(ring.slope(point.band, vlock)))
    assert point.need == pytest.approx(need)
    # A straight ring's estimate is the truth but for the count quantisation
    assert point.estimate == pytest.approx(1.0, abs=0.01)
    ratios = trim_law.law(1.075, 3)
    value = trim_law.error(point, ratios)
    assert abs(value) <= 0.0375 + 0.01
    # Twice the current of every code doubles the product
    assert trim_law.error(point, tuple(2 * ratio for ratio in ratios)) == pytest.approx(
        ratios[trim_law.code_for(point.slope, 16, tuple(2 * r for r in ratios))] * 2 / point.need - 1)


def test_worst_takes_the_largest_magnitude_in_either_order():
    class Stub:
        def __init__(self, need):
            self.need, self.slope = need, calibration.SLOPE_TARGET_FX * 16 // calibration.ONE
            self.case = trim_law.Case(f"need {need}", "corners", None, 16)

    ratios = (1.0,) * 16
    low, high = Stub(1.25), Stub(0.9)
    # errors are -20% and +11.1%
    assert trim_law.worst([low, high], ratios)[1] is low
    assert trim_law.worst([high, low], ratios)[1] is low
    assert trim_law.worst([high, low], ratios)[0] == pytest.approx(-0.2)


def test_one_count_a_clamp_doubled_sits_within_four_edges_of_the_exact_chord():
    ring = ring_curves.Scaled(straight())
    case = trim_law.Case("straight N=12", "corners", ring, 12)
    variants = trim_law.count_roundings(case)
    # floor or ceiling of the count at vlo and at vhi
    assert len(variants) == 4
    points = [trim_law.lock_point(case, rounding) for rounding in variants]
    chords = [point.chord for point in points]
    # each count moves its doubled sum by two edges, so the chord spans 2 + 2 edges
    assert all(abs(point.chord - point.exact_chord) < 4 for point in points)
    assert max(chords) - min(chords) == 4
    assert all(chord % 2 == 0 for chord in chords)


def test_cases_cover_the_corners_and_both_stretched_shapes():
    found = trim_law.cases()
    groups = {case.group for case in found}
    assert groups == {"corners", "tt", "ff band 0"}
    assert sum(case.group == "corners" for case in found) == 6 * 7
    narrow = [case for case in found if case.group == "ff band 0" and "13%" in case.name]
    assert len(narrow) == 2 * 3 and {case.n for case in narrow} == {10, 16}
    assert all(case.ring.fine_range(0) == pytest.approx(0.13) for case in narrow)


def test_sweep_prints_every_law():
    out = io.StringIO()
    points = [point for point in map(trim_law.lock_point, trim_law.cases()[:14]) if point]
    trim_law.sweep(points, out)
    lines = out.getvalue().splitlines()
    assert len(lines) == 1 + len(trim_law.STEPS) * len(trim_law.RESET_CODES)
    assert lines[0].startswith("ratio needed:")
