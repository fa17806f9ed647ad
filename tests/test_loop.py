import numpy as np
import pytest

from benches.loop import (SETTLING_STEP, TRANSISTOR_STEP, bench_name, check_ref_edges, correction_signs, cycles_to_lock, errors_by_cycle,
                          high_time, mean_power, model_error_pct, next_fb_edge, reference_pwl, ring_period,
                          write_phase_errors)
from jonspan.measure import MeasurementError
from jonspan.model import ModelError

PERIOD = 4e-9
VDD = 0.7


def square(time, period, delay=0.0, duty=0.5):
    return np.where(((time - delay) / period) % 1 < duty, VDD, 0.0)


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 16e-9, 1601)
    # the source's current runs into its positive node, so a load drawing 2 mA reads -2 mA
    current = np.where(time < 8e-9, -1e-3, -2e-3)
    assert mean_power(time, current, VDD, 8e-9, 16e-9) == pytest.approx(1.4e-3, rel=1e-3)
    assert mean_power(time, current, VDD, 0.0, 16e-9) == pytest.approx(1.05e-3, rel=1e-2)
    assert mean_power(time, -current, VDD, 8e-9, 16e-9) == pytest.approx(-1.4e-3, rel=1e-3)
    with pytest.raises(MeasurementError):
        mean_power(time, current, VDD, 8e-9, 20e-9)
    with pytest.raises(MeasurementError):
        mean_power(time, np.r_[current[:-1], np.nan], VDD, 8e-9, 16e-9)


def test_errors_by_cycle_pairs_each_expected_edge():
    ref = 2e-9 + PERIOD * np.arange(10)
    fb = ref + np.linspace(40e-12, -10e-12, 10)
    errors = errors_by_cycle(ref, fb, ref, PERIOD)
    assert errors == pytest.approx(np.linspace(40e-12, -10e-12, 10))
    with pytest.raises(MeasurementError):
        errors_by_cycle(ref, np.r_[fb[:4], fb[5:]], ref, PERIOD)


def decay(cycles, start=40e-12, settled=3e-12, ratio=0.5):
    return settled + (start - settled) * ratio ** np.arange(cycles)


def test_model_error_of_a_known_difference():
    run = decay(40)
    assert model_error_pct(run, run) == pytest.approx(0.0, abs=1e-9)
    # the model with no static error agrees once each is taken about its own settled value
    assert model_error_pct(run, run - 3e-12) == pytest.approx(0.0, abs=1e-6)
    # half the run's deviation leaves half of its peak
    assert model_error_pct(run, 3e-12 + (run - 3e-12) / 2) == pytest.approx(50.0, rel=1e-3)
    assert model_error_pct(3e-12 + (run - 3e-12) / 2, run) == pytest.approx(100.0, rel=1e-3)
    # a model that moves the wrong way is off by twice the peak
    assert model_error_pct(run, 3e-12 - (run - 3e-12)) == pytest.approx(200.0, rel=1e-3)


def test_model_error_takes_the_largest_difference_wherever_it_lies():
    run = decay(30)
    early = run.copy()
    early[1] += 5e-12
    late = run.copy()
    late[12] += 2e-12
    peak = 37e-12
    assert model_error_pct(run, early) == pytest.approx(5e-12 / peak * 100, rel=1e-3)
    assert model_error_pct(run, late) == pytest.approx(2e-12 / peak * 100, rel=1e-3)
    both = early.copy()
    both[12] += 2e-12
    assert model_error_pct(run, both) == pytest.approx(5e-12 / peak * 100, rel=1e-3)
    both = late.copy()
    both[1] += 7e-12
    assert model_error_pct(run, both) == pytest.approx(7e-12 / peak * 100, rel=1e-3)


def test_model_error_rejects_garbled_responses():
    run = decay(30)
    with pytest.raises(ModelError):
        model_error_pct(run, run[:-1])
    with pytest.raises(ModelError):
        model_error_pct(run, np.r_[run[:-1], np.nan])
    with pytest.raises(ModelError):
        model_error_pct(run[:8], run[:8])
    with pytest.raises(ModelError):
        model_error_pct(np.full(30, 3e-12), run)


def test_cycles_to_lock_counts_until_the_error_stays_near_its_end():
    # within 0.8 ps of the last value (2.0 ps) from cycle 3 on
    errors = np.array([40, 20, 5, 2.5, 2.1, 1.9, 2.0, 2.0]) * 1e-12
    assert cycles_to_lock(errors, 0.8e-12) == 3
    # an undershoot that comes back counts until it is back
    errors = np.array([40, 10, -3, -1, 1.5, 2.0, 2.0, 2.0]) * 1e-12
    assert cycles_to_lock(errors, 0.8e-12) == 4


def test_cycles_to_lock_is_none_for_a_run_that_never_settles():
    assert cycles_to_lock(np.array([40, 20, 10, 5]) * 1e-12, 0.8e-12) is None


def test_phase_errors_file(tmp_path):
    path = tmp_path / "phase_errors.csv"
    write_phase_errors(path, [1e-9, 5e-9], [40e-12, 30e-12], [40e-12, 28e-12])
    lines = path.read_text().splitlines()
    assert lines[0] == "cycle,ref_edge_s,run_ps,model_ps"
    assert lines[2].split(",")[2:] == ["30.0000", "28.0000"]


def test_reference_pwl_edges():
    text = reference_pwl([2e-9, 6e-9], PERIOD)
    values = [float(x) for x in text[4:-1].replace("{vdd}", "1").split()]
    times, levels = values[::2], values[1::2]
    assert times[1] == pytest.approx(2e-9)
    assert levels[1:5] == [0, 1, 1, 0]
    assert times[5] == pytest.approx(6e-9)
    assert times == sorted(times)




def test_runs_at_other_steps_or_alone_keep_their_own_folders():
    names = {bench_name(SETTLING_STEP, TRANSISTOR_STEP), bench_name(SETTLING_STEP / 2, TRANSISTOR_STEP),
             bench_name(SETTLING_STEP, TRANSISTOR_STEP / 2), bench_name(SETTLING_STEP, TRANSISTOR_STEP, "settling"),
             bench_name(SETTLING_STEP, TRANSISTOR_STEP, "transistor")}
    assert len(names) == 5
    assert bench_name(SETTLING_STEP, TRANSISTOR_STEP) == "loop"


def pulses(time, starts, width):
    return np.where(np.any([(time >= s) & (time < s + width) for s in starts], axis=0), VDD, 0.0)


def test_high_time_of_known_pulses():
    time = np.arange(0, 20e-9, 1e-12)
    # three 60 ps pulses, two of them inside the window
    up = pulses(time, [2e-9, 6e-9, 14e-9], 60e-12)
    assert high_time(time, up, VDD / 2, 1e-9, 10e-9) == pytest.approx(120e-12, abs=2e-12)
    assert high_time(time, up, VDD / 2, 1e-9, 19e-9) == pytest.approx(180e-12, abs=2e-12)
    with pytest.raises(MeasurementError):
        high_time(time, up, VDD / 2, 1e-9, 30e-9)
    with pytest.raises(MeasurementError):
        high_time(time, np.r_[up[:-1], np.nan], VDD / 2, 1e-9, 10e-9)


def correction_run(up_width, down_width, slope):
    """Pulses each reference cycle and a vtune ramp of slope V/s."""
    time = np.arange(0, 40e-9, 1e-12)
    edges = 2e-9 + PERIOD * np.arange(9)
    return time, pulses(time, edges, up_width), pulses(time, edges, down_width), 0.3 + slope * time


def test_correction_signs_of_a_late_and_an_early_fb():
    # fb late: more up than dn, vtune falling, which speeds the ring when KVCO is negative
    time, up, down, vtune = correction_run(60e-12, 20e-12, -1e4)
    late = correction_signs(time, up, down, vtune, VDD, [(1e-9, 39e-9, True)], -1)[0]
    assert late["ok"]
    assert late["net_up"] == pytest.approx(9 * 40e-12, abs=5e-12)
    assert late["vtune_change"] == pytest.approx(-1e4 * 38e-9, rel=1e-6)
    # the same run read as fb early, or with the pulses swapped, is wrong
    assert not correction_signs(time, up, down, vtune, VDD, [(1e-9, 39e-9, False)], -1)[0]["ok"]
    assert not correction_signs(time, down, up, vtune, VDD, [(1e-9, 39e-9, True)], -1)[0]["ok"]
    # fb early: more dn, vtune rising
    time, up, down, vtune = correction_run(20e-12, 60e-12, 1e4)
    assert correction_signs(time, up, down, vtune, VDD, [(1e-9, 39e-9, False)], -1)[0]["ok"]
    # pulses right but vtune moving the wrong way
    time, up, down, vtune = correction_run(60e-12, 20e-12, 1e4)
    assert not correction_signs(time, up, down, vtune, VDD, [(1e-9, 39e-9, True)], -1)[0]["ok"]
    # a positive KVCO wants the opposite pulses
    time, up, down, vtune = correction_run(20e-12, 60e-12, 1e4)
    assert correction_signs(time, up, down, vtune, VDD, [(1e-9, 39e-9, True)], 1)[0]["ok"]


def ring_run(period_before, period_after, change, stop, fb_delay=35e-12):
    """Ring rising edges at one period until change and another after, fb on every 16th from the third."""
    edges = [0.5e-9]
    while edges[-1] < stop:
        edges.append(edges[-1] + (period_before if edges[-1] < change else period_after))
    edges = np.array(edges[:-1])
    time = np.arange(0, stop, 0.5e-12)
    ring = clock_at(time, edges, 0.5 * period_before)
    fb = clock_at(time, edges[2::16] + fb_delay, 2e-9)
    return dict(time=time, ring=ring, fb=fb), edges


def clock_at(time, rises, high, edge=2e-12):
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        points_t += [rise - edge / 2, rise + edge / 2, rise + high, rise + high + edge]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points_t, points_v)


def test_ring_period_and_the_next_fb_edge_after_a_change_of_period():
    run, edges = ring_run(250e-12, 251e-12, 9e-9, 13e-9)
    assert ring_period(run, VDD, 10e-9, 13e-9) == pytest.approx(251e-12, rel=1e-4)
    assert ring_period(run, VDD, 2e-9, 8e-9) == pytest.approx(250e-12, rel=1e-4)
    with pytest.raises(MeasurementError):
        ring_period(run, VDD, 12.9e-9, 13e-9)
    fb_edges = edges[2::16] + 35e-12
    last_fb = fb_edges[fb_edges < 13e-9][-1]
    # the next fb edges come every 16 ring edges at the new period, counted from the last known ring edge
    known = edges[-1]
    index_last = edges.size - 1
    anchor = 2 + 16 * ((index_last - 2) // 16)
    expected = known + (anchor + 16 - index_last) * 251e-12 + 35e-12
    assert next_fb_edge(run, VDD, last_fb, 251e-12, 13e-9) == pytest.approx(expected, abs=0.2e-12)
    assert next_fb_edge(run, VDD, last_fb, 251e-12, expected + 1e-12) == pytest.approx(expected + 16 * 251e-12,
                                                                                        abs=0.2e-12)
    with pytest.raises(MeasurementError):
        next_fb_edge(run, VDD, 0.1e-9, 251e-12, 13e-9)


def test_ref_edges_after_the_enable_must_be_where_the_alters_put_them():
    time = np.arange(0, 48e-9, 1e-12)
    planned = 6e-9 + PERIOD * np.arange(10) + 40e-12 * (np.arange(10) >= 5)
    run = dict(time=time, ref=clock_at(time, np.r_[2e-9, planned], 2e-9), en_time=4e-9)
    check_ref_edges(run, VDD, planned)
    # a shift that did not take, or an edge missing
    with pytest.raises(MeasurementError):
        check_ref_edges(run, VDD, 6e-9 + PERIOD * np.arange(10))
    with pytest.raises(MeasurementError):
        check_ref_edges(dict(run, ref=clock_at(time, np.r_[2e-9, planned[:-1]], 2e-9)), VDD, planned)
