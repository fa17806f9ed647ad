import numpy as np
import pytest

from jonspan.lock import every_count, ring_cycles_per_fb, settling_verdict
from jonspan.measure import MeasurementError

PERIOD = 4e-9
WINDOW = (0.15, 0.35)


def edges(count, period=PERIOD, offset=0.0, start=1e-9):
    return start + offset + np.arange(count) * period


def test_locked_loop_with_known_phase_error():
    verdict = settling_verdict(edges(40), edges(40, offset=12e-12), 0.25, WINDOW, PERIOD)
    assert verdict.locked
    assert verdict.static_phase_error == pytest.approx(12e-12, abs=1e-15)
    assert verdict.fb_period == pytest.approx(PERIOD)


def test_leading_fb_gives_the_same_magnitude():
    verdict = settling_verdict(edges(40), edges(40, offset=-7e-12), 0.25, WINDOW, PERIOD)
    assert verdict.locked
    assert verdict.static_phase_error == pytest.approx(7e-12, abs=1e-15)


def test_wrong_frequency_is_not_locked():
    fb = edges(40, period=PERIOD * 1.002)
    verdict = settling_verdict(edges(40), fb, 0.25, WINDOW, PERIOD)
    assert not verdict.locked
    assert any("fb period" in reason for reason in verdict.reasons)


def test_frequency_within_tolerance_but_drifting_phase_is_not_locked():
    fb = edges(40, period=PERIOD * 1.0005)
    verdict = settling_verdict(edges(40), fb, 0.25, WINDOW, PERIOD)
    assert not verdict.locked
    assert any("moves" in reason for reason in verdict.reasons)


def test_ringing_phase_is_not_locked():
    fb = edges(40) + 8e-12 * (-1) ** np.arange(40)
    assert not settling_verdict(edges(40), fb, 0.25, WINDOW, PERIOD).locked


def test_vtune_outside_window_is_not_locked():
    for vtune in (0.10, 0.40):
        verdict = settling_verdict(edges(40), edges(40), vtune, WINDOW, PERIOD)
        assert not verdict.locked


def test_early_transient_is_ignored():
    fb = edges(40)
    fb[:10] += 300e-12
    assert settling_verdict(edges(40), fb, 0.25, WINDOW, PERIOD).locked


def test_too_few_edges_fail():
    with pytest.raises(MeasurementError):
        settling_verdict(edges(5), edges(5), 0.25, WINDOW, PERIOD)
    with pytest.raises(MeasurementError):
        settling_verdict(edges(40), edges(3), 0.25, WINDOW, PERIOD)
    with pytest.raises(MeasurementError):
        settling_verdict(edges(40), edges(40), 0.25, (0.35, 0.15), PERIOD)


def test_ring_cycles_per_fb():
    ring = np.arange(0, 100) * 0.25e-9
    fb = np.array([0.0, 16 * 0.25e-9, 32 * 0.25e-9, 47 * 0.25e-9])
    assert list(ring_cycles_per_fb(ring, fb)) == [16, 16, 15]
    with pytest.raises(MeasurementError):
        ring_cycles_per_fb(ring, fb[:1])


def test_ring_cycles_per_fb_rejects_garbled_edges():
    ring = np.arange(0, 100) * 0.25e-9
    fb = np.array([0.0, 16 * 0.25e-9, 32 * 0.25e-9])
    with pytest.raises(MeasurementError):
        ring_cycles_per_fb(np.r_[ring[:50], np.nan, ring[51:]], fb)
    with pytest.raises(MeasurementError):
        ring_cycles_per_fb(ring, np.array([0.0, np.nan, 8e-9]))
    with pytest.raises(MeasurementError):
        ring_cycles_per_fb(ring, fb[::-1])


def test_every_count():
    assert every_count([16, 16, 16], 16)
    assert not every_count([16, 15, 16], 16)
    assert not every_count([16, 16, 17], 16)
    assert not every_count([8, 8], 16)
    with pytest.raises(MeasurementError):
        every_count([], 16)
