import numpy as np
import pytest

from benches.divider import (COUNTER_PHASES, COUNTER_START, DUMMY_PHASE, counter_name, fastest_estimate,
                             fastest_figures)
from jonspan.divider import (cycle_counts, edge_delays, ratio_error, settled_edges, supply_power,
                             window_frequency, worst_count, worst_error)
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


# start-up edges and the ring's frequency

def test_settled_edges_drop_the_start_and_the_tail():
    edges = clock(60)
    output = np.array([0.5, 2.5, 13.5, 24.5, 35.5, 59.5]) * PERIOD
    assert settled_edges(edges, output, 1) == pytest.approx(output[1:5])
    assert settled_edges(edges, output, 3) == pytest.approx(output[2:5])
    assert settled_edges(edges, output, 0) == pytest.approx(output[:5])


def test_settled_edges_give_whole_counts():
    edges = clock(60)
    output = np.concatenate(([0.5 * PERIOD], divided(edges, [11])[1:]))
    counts = cycle_counts(edges, settled_edges(edges, output, 2))
    assert counts.tolist() == [11] * 4


def test_settled_edges_need_enough_clock():
    with pytest.raises(MeasurementError):
        settled_edges(clock(2), [1e-10], 2)
    with pytest.raises(MeasurementError):
        settled_edges(clock(20), [1e-10], -1)
    with pytest.raises(MeasurementError):
        settled_edges(clock(20), [2e-9, 1e-9], 1)
    with pytest.raises(MeasurementError):
        settled_edges([0.0, np.inf, 1.0], [0.5], 1)


def test_window_frequency_of_a_known_clock():
    edges = clock(100, period=175e-12)
    assert window_frequency(edges, 1e-9, 15e-9) == pytest.approx(1 / 175e-12)
    assert window_frequency(edges, 0.0, 1e-9) == pytest.approx(1 / 175e-12)


def test_window_frequency_leaves_out_a_slow_start():
    slow = clock(5, period=400e-12)
    fast = slow[-1] + clock(40, period=200e-12)[1:]
    edges = np.concatenate((slow, fast))
    assert window_frequency(edges, slow[-1], fast[-1]) == pytest.approx(5e9)
    assert window_frequency(edges, 0.0, slow[-1]) == pytest.approx(2.5e9)


def test_window_frequency_needs_edges_in_order():
    edges = clock(20)
    with pytest.raises(MeasurementError):
        window_frequency(edges, 1e-9, 1e-9)
    with pytest.raises(MeasurementError):
        window_frequency(edges, 2e-9, 1e-9)
    with pytest.raises(MeasurementError):
        window_frequency(edges, 0.1e-9, 0.4e-9)
    with pytest.raises(MeasurementError):
        window_frequency(edges[::-1], 0.0, 5e-9)


# ring-clocked deck

def test_one_counter_on_each_phase_but_the_dummy():
    assert sorted(COUNTER_PHASES) == list(range(10, 17))
    assert sorted(COUNTER_PHASES.values()) == list(range(7))
    assert COUNTER_PHASES[16] == 0
    assert DUMMY_PHASE not in COUNTER_PHASES.values()


def test_counter_nodes_move_to_their_phase():
    assert counter_name("xpre.xa.y", 3) == "xpre3.xa.y"
    assert counter_name("xcnt.j1", 0) == "xcnt0.j1"
    assert counter_name("fb", 5) == "fb5"
    assert len({counter_name(node, 2) for node in COUNTER_START["low"] + COUNTER_START["high"]}) == 19


RING = 175e-12


def square(time, period, delay):
    """0 to 0.7 V, rising at delay + k * period, high for half a period."""
    return np.where(((time - delay) % period) < 0.5 * period, 0.7, 0.0) * (time >= delay)


def ring_table(moduli=None, div8=8, cycles=60):
    """Columns as the ring-clocked deck writes them: clk and fb of ph0 to ph6, then div8 out."""
    moduli = {**{phase: modulus for modulus, phase in COUNTER_PHASES.items()}, **(moduli or {})}
    time = np.arange(0.0, cycles * RING, 1e-12)
    columns = []
    for phase in range(7):
        offset = 10e-12 + phase * RING / 8
        columns.append((time, square(time, RING, offset)))
        columns.append((time, square(time, moduli[phase] * RING, offset + 2 * RING + 40e-12)))
    columns.append((time, square(time, div8 * RING, 10e-12 + 4 * RING + 30e-12)))
    return columns


def test_fastest_figures_of_exact_dividers():
    ratio, error, frequency = fastest_figures(ring_table(), 0.35)
    assert ratio == 8
    assert error == 0.0
    assert frequency == pytest.approx(1 / RING, rel=1e-4)


def test_fastest_figures_catch_a_wrong_count():
    _, error, _ = fastest_figures(ring_table({COUNTER_PHASES[13]: 12}), 0.35)
    assert error == pytest.approx(1 / 13)
    _, error, _ = fastest_figures(ring_table({COUNTER_PHASES[10]: 11, COUNTER_PHASES[16]: 15}), 0.35)
    assert error == pytest.approx(1 / 10)
    ratio, _, _ = fastest_figures(ring_table(div8=7), 0.35)
    assert ratio == 7


def test_fastest_figures_need_the_whole_table():
    with pytest.raises(MeasurementError):
        fastest_figures(ring_table()[:-1], 0.35)
    with pytest.raises(MeasurementError):
        fastest_figures(ring_table(cycles=40), 0.35)


def test_run_length_follows_corner_and_wires():
    assert fastest_estimate("ff") > fastest_estimate("tt") > fastest_estimate("ss")
    assert fastest_estimate("tt", 2.0) == pytest.approx(5.66e9 / 1.21)
    assert fastest_estimate("tt", 1.0) == pytest.approx(5.66e9)
    assert fastest_estimate("nokit") == fastest_estimate("ss")
    with pytest.raises(MeasurementError):
        fastest_estimate("tt", 0.0)
