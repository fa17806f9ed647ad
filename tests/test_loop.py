from types import SimpleNamespace

import numpy as np
import pytest

from benches.loop import (MAX_STEP, bench_name, cycles_to_lock, errors_by_cycle, loop_figures, mean_power, model_error_pct,
                          reference_pwl, write_phase_errors)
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


def clock(time, rises, period, edge=20e-12):
    points_t, points_v = [0.0], [0.0]
    for rise in rises:
        points_t += [rise, rise + edge, rise + period / 2, rise + period / 2 + edge]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points_t, points_v)


def whole_run(errors, ring_cycles=16, free_cycles=3):
    """A run whose fb runs free for a few periods and then follows errors at each ref edge."""
    start = 4e-9
    ref_rises = start + free_cycles * PERIOD + PERIOD * np.arange(errors.size)
    fb_rises = np.r_[start + PERIOD * np.arange(free_cycles) + errors[0], ref_rises + errors]
    time = np.arange(0, ref_rises[-1] + 0.6 * PERIOD, 1e-12)
    fb_phase = np.interp(time, fb_rises, np.arange(fb_rises.size), left=-1.0)
    ph0 = 0.2 + 0.15 * np.sin(2 * np.pi * (ring_cycles * fb_phase - 0.3))
    return dict(time=time, ref=clock(time, ref_rises, PERIOD), fb=clock(time, fb_rises, PERIOD),
                vtune=np.full(time.size, 0.30), ph0=ph0, supply=np.full(time.size, -2e-3),
                en_time=ref_rises[0] - PERIOD / 2)


POINT = SimpleNamespace(fref=250e6, kvco=-5e9, clamp=(0.22, 0.30, 0.38))


def test_loop_figures_of_a_settling_run():
    errors = decay(24)
    figures = loop_figures(whole_run(errors), POINT, VDD, 24)
    assert figures["verdict"].locked and figures["counts_ok"]
    assert figures["verdict"].static_phase_error == pytest.approx(3e-12, abs=0.05e-12)
    assert figures["errors"] == pytest.approx(errors, abs=0.05e-12)
    assert figures["power"] == pytest.approx(1.4e-3, rel=1e-3)
    assert figures["counts"].size == 23


def test_loop_figures_catch_a_lead_a_wrong_count_and_a_missing_edge():
    leading = loop_figures(whole_run(-decay(24)), POINT, VDD, 24)
    assert leading["verdict"].static_phase_error == pytest.approx(3e-12, abs=0.05e-12)
    assert leading["errors"][0] == pytest.approx(-40e-12, abs=0.05e-12)
    assert not loop_figures(whole_run(decay(24), ring_cycles=15), POINT, VDD, 24)["counts_ok"]
    with pytest.raises(MeasurementError):
        loop_figures(whole_run(decay(24)), POINT, VDD, 25)
    ringing = decay(24)
    ringing[-10:] += 8e-12 * (-1) ** np.arange(10)
    assert not loop_figures(whole_run(ringing), POINT, VDD, 24)["verdict"].locked


def test_runs_at_other_steps_and_trims_keep_their_own_folders():
    names = {bench_name(MAX_STEP, False), bench_name(MAX_STEP / 2, False), bench_name(MAX_STEP, True),
             bench_name(MAX_STEP / 2, True)}
    assert len(names) == 4
    assert bench_name(MAX_STEP, False) == "loop"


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


