import numpy as np
import pytest

from jonspan.divider import (cycle_counts, edge_delays, ratio_error, supply_power, worst_count,
                             worst_error)
from jonspan.measure import MeasurementError

PERIOD = 250e-12


def clock(cycles, period=PERIOD):
    return period * np.arange(cycles)


def divided(clock_edges, pattern, delay=40e-12):
    """Output edges after the clock edges chosen by a repeating list of cycle counts."""
    edges, index, k = [], 0, 0
    while index < len(clock_edges):
        edges.append(clock_edges[index] + delay)
        index += pattern[k % len(pattern)]
        k += 1
    return np.array(edges)


# period counts

def test_counts_of_a_steady_divide_by_13():
    edges = clock(80)
    counts = cycle_counts(edges, divided(edges, [13]))
    assert counts.tolist() == [13] * 6


def test_counts_follow_each_period():
    edges = clock(60)
    counts = cycle_counts(edges, divided(edges, [7, 9]))
    assert counts.tolist() == [7, 9, 7, 9, 7, 9, 7]


def test_counts_need_two_output_edges():
    with pytest.raises(MeasurementError):
        cycle_counts(clock(20), [1e-10])


def test_counts_need_clock_over_the_window():
    edges = clock(20)
    with pytest.raises(MeasurementError):
        cycle_counts(edges, [1e-9, 2e-9, edges[-1] + 1e-9])
    with pytest.raises(MeasurementError):
        cycle_counts(edges[5:], [1e-10, 3e-9])


def test_counts_reject_garbled_edges():
    with pytest.raises(MeasurementError):
        cycle_counts(clock(20), [2e-9, 1e-9])
    with pytest.raises(MeasurementError):
        cycle_counts([0.0, np.nan, 1e-9], [0.1e-9, 0.5e-9])
    with pytest.raises(MeasurementError):
        cycle_counts(clock(20), [[1e-10, 2e-9]])


# worst period and ratio error

def test_worst_count_in_both_orders():
    assert worst_count([8, 8, 7, 8], 8) == 7
    assert worst_count([9, 8, 8], 8) == 9
    assert worst_count([7, 10], 8) == 10
    assert worst_count([10, 7], 8) == 10


def test_ratio_error_of_a_swallowed_cycle():
    assert ratio_error([16, 16, 15, 16], 16) == pytest.approx(1 / 16)
    assert ratio_error([12, 12], 12) == 0.0
    assert ratio_error([5, 5], 10) == pytest.approx(0.5)


def test_ratio_error_needs_counts():
    with pytest.raises(MeasurementError):
        ratio_error([], 10)
    with pytest.raises(MeasurementError):
        ratio_error([10], 0)


def test_worst_error_over_moduli_in_both_orders():
    assert worst_error({10: 0.0, 11: 0.1, 12: 0.05}, [10, 11, 12]) == pytest.approx(0.1)
    assert worst_error({10: 0.1, 11: 0.0, 12: 0.05}, [10, 11, 12]) == pytest.approx(0.1)


def test_worst_error_needs_every_modulus():
    with pytest.raises(MeasurementError):
        worst_error({10: 0.0, 12: 0.0}, [10, 11, 12])
    with pytest.raises(MeasurementError):
        worst_error({10: float("nan")}, [10])


# delay and power

def test_delay_from_the_last_clock_edge():
    edges = clock(40)
    delays = edge_delays(edges, divided(edges, [10], delay=60e-12))
    assert delays == pytest.approx([60e-12] * 4)
    with pytest.raises(MeasurementError):
        edge_delays(edges + 1e-9, [0.5e-9])


def test_power_of_a_known_current():
    time = np.linspace(0, 10e-9, 1001)
    current = np.where(time < 5e-9, -100e-6, -300e-6)
    assert supply_power(time, current, 0.7, 0.0, 4.9e-9) == pytest.approx(70e-6, rel=1e-3)
    assert supply_power(time, current, 0.7, 5.1e-9, 10e-9) == pytest.approx(210e-6, rel=1e-3)
    assert supply_power(time, -current, 0.7, 0.0, 4.9e-9) == pytest.approx(-70e-6, rel=1e-3)


def test_power_window_must_lie_in_the_run():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        supply_power(time, np.zeros(11), 0.7, 0.0, 2e-9)
    with pytest.raises(MeasurementError):
        supply_power(time, np.zeros(10), 0.7, 0.0, 1e-9)
