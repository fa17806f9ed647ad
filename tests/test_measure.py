import numpy as np
import pytest

from jonspan.measure import (MeasurementError, count_edges, crossings, frequency, periods,
                             phase_errors)


def square(frequency_hz, stop, step=1e-12, delay=0.0, high=0.7):
    time = np.arange(0, stop, step)
    phase = (time - delay) * frequency_hz
    return time, np.where((phase % 1.0) < 0.5, high, 0.0)


def sine(frequency_hz, stop, step=1e-12, delay=0.0):
    time = np.arange(0, stop, step)
    return time, 0.35 + 0.35 * np.sin(2 * np.pi * frequency_hz * (time - delay))


def test_rising_and_falling_edges_of_a_sine():
    time, value = sine(1e9, 5e-9)
    rise = crossings(time, value, 0.35, "rise")
    fall = crossings(time, value, 0.35, "fall")
    assert rise[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-14)
    assert fall[:3] == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9], abs=1e-14)
    assert crossings(time, value, 0.35, "both").size == rise.size + fall.size


def test_interpolation_between_samples():
    edges = crossings([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 0.25)
    assert edges == pytest.approx([1.25])
    edges = crossings([0.0, 1.0, 2.0], [1.0, 1.0, 0.0], 0.25, "fall")
    assert edges == pytest.approx([1.75])


def test_frequency_of_known_clock():
    time, value = sine(4.0e9, 3e-9, step=0.5e-12)
    assert frequency(time, value, 0.35) == pytest.approx(4.0e9, rel=1e-6)
    time, value = sine(2.0e9, 3e-9, step=0.5e-12)
    assert frequency(time, value, 0.35) == pytest.approx(2.0e9, rel=1e-6)


def test_frequency_fails_without_oscillation():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasurementError):
        frequency(time, np.full(100, 0.3), 0.35)


def test_phase_error_sign():
    reference = np.arange(10) * 4e-9
    late = reference + 30e-12
    early = reference - 50e-12
    _, lag = phase_errors(reference, late)
    _, lead = phase_errors(reference, early)
    assert lag == pytest.approx(np.full(10, 30e-12))
    assert lead == pytest.approx(np.full(10, -50e-12))


def test_phase_error_ignores_far_edges():
    reference = np.arange(5) * 4e-9
    times, errors = phase_errors(reference, np.array([8e-9 + 10e-12]))
    assert times == pytest.approx([8e-9])
    assert errors == pytest.approx([10e-12])


def test_periods_and_counts():
    edges = np.array([0.0, 1.0, 3.0, 6.0])
    assert periods(edges) == pytest.approx([1.0, 2.0, 3.0])
    assert count_edges(edges, 0.5, 6.0) == 2
    assert count_edges(edges, 0.0, 6.5) == 4


@pytest.mark.parametrize("time, value", [
    ([0.0], [0.0]),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 0.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
])
def test_garbled_waveforms_raise(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.5)


def test_bad_arguments_raise():
    with pytest.raises(MeasurementError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")
    with pytest.raises(MeasurementError):
        periods([1.0])
    with pytest.raises(MeasurementError):
        count_edges([1.0], 2.0, 1.0)
    with pytest.raises(MeasurementError):
        phase_errors([0.0], [0.0])
    with pytest.raises(MeasurementError):
        phase_errors([0.0, 4e-9], [2.5e-9 + 4e-9 * 3])
