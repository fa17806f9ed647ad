import re

import numpy as np
import pytest

from jonspan import readings
from jonspan.readings import ReadingError
from jonspan.spice import cell_netlist

PERIOD = 250e-12
VDD = 0.7


def monitor_netlist():
    return cell_netlist(["spacing_monitor"])


def placed(lines, prefix):
    return [line.split() for line in lines.splitlines() if line.startswith(prefix)]


# reading paths

def test_each_pair_reads_ph_k_on_bus_a_and_ph_k1_on_bus_b():
    _, lines, gates = readings.reading_paths(monitor_netlist(), lanes_read=[2])
    assert sorted(gates) == [(2, pair) for pair in range(8)]
    for pair in range(8):
        tap_a, = placed(lines, f"Xmon_tapa2_{pair} ")
        tap_b, = placed(lines, f"Xmon_tapb2_{pair} ")
        # x and s: selected, on the lane output of ph k and ph k+1
        assert tap_a[1:3] == [f"lane2_ph{pair}", "vdd"]
        assert tap_b[1:3] == [f"lane2_ph{(pair + 1) % 8}", "vdd"]
        driver, = placed(lines, f"Xmon_busa2_{pair} ")
        assert driver[1:3] == ["0", f"mon_a2_{pair}"]
        gate, = placed(lines, f"Xmon_gate2_{pair} ")
        assert gate[1:4] == [f"mon_ra2_{pair}", f"mon_rb2_{pair}", gates[(2, pair)]]


def test_every_lane_output_drives_two_taps_as_in_the_monitor():
    _, lines, _ = readings.reading_paths(monitor_netlist(), lanes_read=[0, 3])
    taps = [words for words in placed(lines, "Xmon_") if words[-1].startswith("spacing_monitor_tap")]
    inputs = [words[1] for words in taps]
    outputs = [f"lane{lane}_ph{phase}" for lane in range(4) for phase in range(8)]
    assert sorted(inputs) == sorted(outputs * 2)


def test_lanes_not_read_sit_idle_on_their_own_buses_held_low():
    _, lines, _ = readings.reading_paths(monitor_netlist(), lanes_read=[1])
    idle = [words for words in placed(lines, "Xmon_tap") if words[1].startswith("lane0_")]
    assert len(idle) == 16
    assert all(words[2] == "0" for words in idle)
    assert {words[3] for words in idle} == {"mon_idle_a0", "mon_idle_b0"}
    driver, = placed(lines, "Xmon_bus_a0 ")
    assert driver[1:3] == ["vdd", "mon_idle_a0"]


def test_a_read_bus_carries_seven_idle_taps_of_load():
    _, lines, _ = readings.reading_paths(monitor_netlist(), lanes_read=[0])
    tap = readings.subcircuit(monitor_netlist(), "spacing_monitor_tap")
    fins = {line.split()[0]: float(re.search(r"nfin=(\S+)", line).group(1)) for line in tap if line.startswith("N")}
    idle, = placed(lines, "Nmon_idlea0_3_s ")
    assert idle[1:5] == ["mon_a0_3", "0", "0", "0"]
    assert float(idle[-1].split("=")[1]) == 7 * fins["Ns"]
    assert not placed(lines, "Nmon_idlea0_3_x ")


def test_seed_draws_every_tap_and_shares_the_monitors_one_merge_and_gate():
    text, lines, _ = readings.reading_paths(monitor_netlist(), seed=5, vth_sigma=0.015)
    taps = {words[-1] for words in placed(lines, "Xmon_tap")}
    assert len(taps) == 64
    # a lane's eight readings share its bus driver, and each bus has its own
    drivers = {words[-1] for words in placed(lines, "Xmon_busa1_")}
    assert len(drivers) == 1
    assert len({words[-1] for words in placed(lines, "Xmon_busa")}) == 4
    gates = {words[-1] for words in placed(lines, "Xmon_gate")}
    merges_a = {words[-1] for words in placed(lines, "Xmon_mergea")}
    merges_b = {words[-1] for words in placed(lines, "Xmon_mergeb")}
    assert len(gates) == 1 and len(merges_a) == 1 and len(merges_b) == 1 and merges_a != merges_b
    assert "delvtrand=" in "\n".join(readings.subcircuit(text, gates.pop()))


def test_seed_free_paths_draw_nothing():
    text, _, _ = readings.reading_paths(monitor_netlist())
    assert "delvtrand" not in text


def test_reading_paths_refuse_bad_lanes_and_a_netlist_without_the_monitor():
    with pytest.raises(ReadingError):
        readings.reading_paths(monitor_netlist(), lanes_read=[4])
    with pytest.raises(ReadingError):
        readings.reading_paths(monitor_netlist(), lanes_read=[])
    with pytest.raises(ReadingError):
        readings.reading_paths(cell_netlist(["lane_buffer"]))


# gate means

def pulse_train(width, cycles=3, step=0.05e-12, ramp=4e-12):
    time = np.arange(0.0, cycles * PERIOD + step / 2, step)
    into = np.mod(time - 40e-12 + PERIOD / 2, PERIOD) - PERIOD / 2
    return time, VDD * np.clip(np.minimum(into, width - into) / ramp + 0.5, 0.0, 1.0)


def test_window_mean_of_a_pulse_train_is_its_duty_over_any_whole_period():
    time, value = pulse_train(31.25e-12)
    for start in (10e-12, 45e-12, 60e-12):
        assert readings.window_mean(time, value, start, start + 2 * PERIOD) == pytest.approx(VDD / 8, rel=1e-4)


def test_window_mean_refuses_a_window_outside_the_run_or_empty():
    time, value = pulse_train(31.25e-12)
    with pytest.raises(ReadingError):
        readings.window_mean(time, value, -1e-12, PERIOD)
    with pytest.raises(ReadingError):
        readings.window_mean(time, value, PERIOD, PERIOD)
    with pytest.raises(ReadingError):
        readings.window_mean(time[::-1], value, 0.0, PERIOD)
    with pytest.raises(ReadingError):
        readings.window_mean(time, value[:-1], 0.0, PERIOD)


def test_reading_deviations_recover_spacings_at_their_period():
    spacings = np.array([31, 32, 30, 31.25, 31.25, 33, 29.5, 32]) * 1e-12
    for period in (PERIOD, 400e-12):
        scaled = spacings * period / spacings.sum()
        means = VDD * scaled / period
        assert readings.reading_deviations(means, period, VDD) == pytest.approx(scaled - period / 8, abs=1e-16)


def test_reading_deviations_refuse_a_gate_that_did_not_pulse():
    means = np.full(8, VDD / 8)
    with pytest.raises(ReadingError):
        readings.reading_deviations(np.r_[means[:7], 0.0], PERIOD, VDD)
    with pytest.raises(ReadingError):
        readings.reading_deviations(means[:7], PERIOD, VDD)
    with pytest.raises(ReadingError):
        readings.reading_deviations(means, -PERIOD, VDD)


def test_read_error_is_reading_less_spacing():
    reading = np.array([[1, -1, 0, 0, 0, 0, 0.5, -0.5]]) * 1e-12
    spacing = np.array([[0.5, -1, 0, 0, 0, 0, 0.5, 0]]) * 1e-12
    assert readings.read_errors(reading, spacing)[0] == pytest.approx(np.array([0.5, 0, 0, 0, 0, 0, 0, -0.5]) * 1e-12)
    with pytest.raises(ReadingError):
        readings.read_errors(reading, spacing[:, :7])


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_error_takes_the_largest_magnitude_and_keeps_its_sign(order):
    small = np.zeros((1, 8))
    small[0, 2] = 0.3e-12
    large = np.zeros((2, 8))
    large[1, 6] = -0.45e-12
    tables = {1: small, 2: large}
    errors = {seed: tables[seed] for seed in order}
    assert readings.worst_error(errors) == (2, 1, 6, pytest.approx(-0.45e-12))


def test_worst_error_refuses_nothing_or_garbled():
    with pytest.raises(ReadingError):
        readings.worst_error({})
    with pytest.raises(ReadingError):
        readings.worst_error({1: np.full((1, 8), np.nan)})


def settling_lane(shifts, cycles=4, step=0.05e-12, delay=20e-12):
    """Edges of a lane whose ph3 sits shifts[c] late in cycle c, and pair gate outputs that pulse from each ph k
    edge to the next edge, delay later, with 4 ps ramps."""
    edges = [[] for _ in range(8)]
    for cycle in range(cycles + 1):
        for phase in range(8):
            late = shifts[min(cycle, len(shifts) - 1)] if phase == 3 else 0.0
            edges[phase].append(50e-12 + cycle * PERIOD + phase * PERIOD / 8 + late)
    edges = [np.array(times) for times in edges]
    time = np.arange(0.0, 50e-12 + (cycles + 1) * PERIOD, step)
    pulses = []
    for pair in range(8):
        level = np.zeros_like(time)
        for begin in edges[pair]:
            following = (edges[pair + 1] if pair < 7 else edges[0])
            end = following[following > begin][0] if np.any(following > begin) else begin + PERIOD / 8
            rise = np.clip((time - begin - delay) / 4e-12 + 0.5, 0, 1)
            fall = np.clip((time - end - delay) / 4e-12 + 0.5, 0, 1)
            level += rise - fall
        pulses.append(VDD * level)
    return time, pulses, edges


def test_pair_means_read_a_settling_lane_over_its_own_cycles():
    # ph3 is 1.5 ps late in the first measured cycle and 0.5 ps in the second, so over those two cycles pair 2 reads
    # +1 ps and pair 3 -1 ps, as the lane's own spacing does; a later third cycle is left out
    time, pulses, edges = settling_lane([0.0, 1.5e-12, 0.5e-12, 0.0])
    means, own, period = readings.pair_means(time, pulses, edges, 100e-12, 2)
    assert period == pytest.approx(PERIOD)
    expected = np.zeros(8)
    expected[2], expected[3] = 1e-12, -1e-12
    assert own == pytest.approx(expected, abs=1e-16)
    assert readings.reading_deviations(means, period, VDD) == pytest.approx(expected, abs=0.01e-12)


def test_pair_means_refuse_a_run_too_short_for_the_cycles():
    time, pulses, edges = settling_lane([0.0], cycles=2)
    with pytest.raises(ReadingError):
        readings.pair_means(time, pulses, edges, 100e-12, 3)
    with pytest.raises(ReadingError):
        readings.pair_means(time, pulses[:7], edges, 100e-12, 1)


def test_every_filter_copy_starts_at_its_settled_level():
    _, lines, gates = readings.reading_paths(monitor_netlist(), lanes_read=[3])
    starts = [line for line in lines.splitlines() if line.startswith(".ic")]
    assert len(starts) == 8
    first = starts[0].split()[1:]
    # the level port and the filter's one inner node, both at an eighth of vdd
    assert first == ["v(mon_level3_0)={vdd/8}", "v(xmon_filter3_0.f1)={vdd/8}"]
