from types import SimpleNamespace

import numpy as np
import pytest

from benches.divider import (COUNTER_PHASES, COUNTER_START, DUMMY_PHASE, LONGER_RUNS, PROBE_STEP, PROBE_TRIES,
                             counter_deck, counter_name, div8_deck, fastest_cycles, fastest_deck, fastest_figures,
                             fastest_plan, probe_deck, run_counter, run_probe)
from jonspan.divider import (cycle_counts, edge_delays, ratio_error, settled_edges, settled_frequency, supply_power,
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


def test_power_refuses_samples_that_are_not_finite():
    time = np.linspace(0, 1e-9, 11)
    current = np.full(11, -100e-6)
    assert supply_power(time, current, 0.7, 0.0, 1e-9) == pytest.approx(70e-6)
    for bad in (np.nan, np.inf):
        garbled = current.copy()
        garbled[4] = bad
        with pytest.raises(MeasurementError):
            supply_power(time, garbled, 0.7, 0.0, 1e-9)
        garbled_time = time.copy()
        garbled_time[4] = bad
        with pytest.raises(MeasurementError):
            supply_power(garbled_time, current, 0.7, 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        supply_power(time, current, np.nan, 0.0, 1e-9)
    with pytest.raises(MeasurementError):
        supply_power(time[::-1], current, 0.7, 0.0, 1e-9)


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


def test_settled_frequency_skips_the_start():
    slow = clock(3, period=400e-12)
    edges = np.concatenate((slow, slow[-1] + clock(20, period=100e-12)[1:]))
    assert settled_frequency(edges, 2, 8) == pytest.approx(10e9)
    assert settled_frequency(edges, 0, 2) == pytest.approx(2.5e9)
    assert settled_frequency(edges, 1, 8) == pytest.approx(8 / 1.1e-9)


def test_settled_frequency_needs_enough_edges():
    edges = clock(10, period=100e-12)
    assert settled_frequency(edges, 1, 8) == pytest.approx(10e9)
    with pytest.raises(MeasurementError):
        settled_frequency(edges, 2, 8)
    with pytest.raises(MeasurementError):
        settled_frequency(edges, 0, 0)
    with pytest.raises(MeasurementError):
        settled_frequency(np.concatenate((edges[:4], [np.nan], edges[5:])), 0, 8)


def test_run_length_follows_the_measured_ring():
    step, stop = fastest_plan(10e9)
    assert stop == pytest.approx(fastest_cycles() * 100e-12)
    assert step == pytest.approx(2e-12)
    # a fiftieth of 200 ps is 4 ps, capped at the probe's 2 ps
    step, stop = fastest_plan(5e9)
    assert stop == pytest.approx(fastest_cycles() * 200e-12)
    assert step == pytest.approx(2e-12)
    step, _ = fastest_plan(40e9)
    assert step == pytest.approx(25e-12 / 50)
    for bad in (0.0, -5e9, np.nan, np.inf):
        with pytest.raises(MeasurementError):
            fastest_plan(bad)


def tran_step(deck):
    words = next(line for line in deck.splitlines() if line.startswith("tran ")).split()
    assert words[4] == words[1] and words[5] == "uic"
    return float(words[1])


def test_driven_decks_take_a_hundred_steps_a_cycle():
    # 4.2 GHz: 238 ps a cycle, 2.38 ps a step
    assert tran_step(div8_deck(4.2e9, "div8.dat", 0.7)[0]) == pytest.approx(2.381e-12, rel=1e-3)
    assert tran_step(counter_deck(13, 4.2e9, "counter.dat", 0.7)[0]) == pytest.approx(2.381e-12, rel=1e-3)
    assert tran_step(counter_deck(13, 2.1e9, "counter.dat", 0.7)[0]) == pytest.approx(4.762e-12, rel=1e-3)


def test_ring_decks_take_their_planned_step():
    assert tran_step(probe_deck("probe.dat", 2e-9)) == PROBE_STEP
    # runs from uic take the header bias's operating point as an .ic
    header = ".ic v(xring.vfix)=0.31"
    assert header in probe_deck("probe.dat", 2e-9, header) and header in fastest_deck("f.dat", 0.7, 2e-12, 1e-8, header)
    assert tran_step(fastest_deck("fastest.dat", 0.7, 2.2e-12, 10e-9)) == pytest.approx(2.2e-12)


def test_run_covers_every_counted_period():
    # N = 16 needs its first fb edge and three whole periods, div8 its first edge and five
    assert fastest_cycles() >= 1 + 3 + 3 * 16
    assert fastest_cycles() >= 1 + 5 + 5 * 8


def test_lane_buffers_take_each_phase_and_its_complement():
    for deck in (probe_deck("probe.dat", 2e-9), fastest_deck("fastest.dat", 0.7, 2e-12, 10e-9)):
        buffers = [line.split() for line in deck.splitlines() if line.startswith("Xbuffer")]
        assert len(buffers) == 8
        for phase, fields in enumerate(buffers):
            assert fields[0] == f"Xbuffer{phase}"
            assert fields[1:3] == [f"ph{phase}", f"ph{(phase + 4) % 8}"]
            assert fields[7] == f"clk{phase}"
            assert fields[-1] == "lane_buffer"


def test_every_out4_carries_one_divider_load():
    probe = probe_deck("probe.dat", 2e-9).splitlines()
    for phase in range(8):
        assert sum(line.startswith((f"Npre_{phase}_", f"Ndiv8_{phase}_")) for line in probe) == 4
    fastest = fastest_deck("fastest.dat", 0.7, 2e-12, 10e-9).splitlines()
    assert sum(line.startswith("Xpre") for line in fastest) == 7
    assert sum(line.startswith("Xdiv ") for line in fastest) == 1
    assert sum(line.startswith(f"Npre_{DUMMY_PHASE}_") for line in fastest) == 2
    assert not any(line.startswith(("Npre_0_", "Ndiv8_0_")) for line in fastest)


class ProbeSession:
    """Stands in for a Session: each run writes a 0.7 V square wave of the given period up to its stop time."""

    def __init__(self, folder, period):
        self.folder, self.period, self.stops = folder, period, []
        self.corner = SimpleNamespace(vdd=0.7)
        self.cpu = {}

    def path(self, name):
        return self.folder / name

    def run(self, name, body, stop_time=None):
        self.stops.append(stop_time)
        self.cpu[name] = 0.0
        time = np.arange(0.0, stop_time, 1e-12)
        value = square(time, self.period, 10e-12) if self.period else np.zeros_like(time)
        np.savetxt(self.path(f"{name}.dat"), np.column_stack((time, value)))


def test_probe_measures_the_ring(tmp_path):
    session = ProbeSession(tmp_path, 104e-12)
    assert run_probe(session) == pytest.approx(1 / 104e-12, rel=2e-3)
    assert len(session.stops) == 1


def test_probe_doubles_a_run_that_is_too_short(tmp_path):
    session = ProbeSession(tmp_path, 600e-12)
    assert run_probe(session) == pytest.approx(1 / 600e-12, rel=2e-3)
    assert session.stops[1] == pytest.approx(2 * session.stops[0])


def test_probe_fails_on_a_stopped_ring(tmp_path):
    session = ProbeSession(tmp_path, None)
    with pytest.raises(MeasurementError):
        run_probe(session)
    assert len(session.stops) == PROBE_TRIES


class CounterSession(ProbeSession):
    """Stands in for a Session in the pulse-driven counter run: clk at the given period, fb divided by count
    (none for a counter that never toggles), and a flat supply current."""

    def __init__(self, folder, period, count):
        super().__init__(folder, period)
        self.count = count

    def run(self, name, body, stop_time=None):
        self.stops.append(stop_time)
        self.cpu[name] = 0.0
        time = np.arange(0.0, stop_time, 1e-12)
        clk = square(time, self.period, 20e-12)
        # fb rises 30 ps after every count-th clock edge, from the second one on
        fb = square(time, self.count * self.period, 50e-12 + self.period) if self.count else np.zeros_like(time)
        current = np.full_like(time, 1e-6)
        np.savetxt(self.path(f"{name}.dat"), np.column_stack((time, clk, time, fb, time, fb, time, current)))


def test_counter_right_in_one_run(tmp_path):
    # N = 10 at 250 ps: the run of 2 + 3 * 10 + 1.5 cycles holds three whole fb periods
    session = CounterSession(tmp_path, PERIOD, 10)
    error, _ = run_counter(session, 10, 1 / PERIOD, "test")
    assert error == 0
    assert len(session.stops) == 1


def test_counter_dividing_by_more_is_measured_in_a_longer_run(tmp_path):
    # asked for 10 but dividing by 13: 33.5 cycles hold two periods, the run of 63.5 cycles four, and
    # 13 / 10 - 1 = 0.3 is reported instead of a failure
    session = CounterSession(tmp_path, PERIOD, 13)
    error, _ = run_counter(session, 10, 1 / PERIOD, "test")
    assert error == pytest.approx(0.3)
    assert len(session.stops) == 2
    assert session.stops[1] == pytest.approx((2 + 60 + 1.5) * PERIOD)


def test_counter_that_never_toggles_fails_after_the_longer_runs(tmp_path):
    session = CounterSession(tmp_path, PERIOD, None)
    with pytest.raises(MeasurementError):
        run_counter(session, 10, 1 / PERIOD, "test")
    assert len(session.stops) == LONGER_RUNS + 1
