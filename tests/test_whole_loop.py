from types import SimpleNamespace

import numpy as np
import pytest

from benches.whole_loop import MAX_STEP, bench_name, loop_figures
from jonspan.measure import MeasurementError

PERIOD = 4e-9
VDD = 0.7


def decay(cycles, start=40e-12, settled=3e-12, ratio=0.5):
    return settled + (start - settled) * ratio ** np.arange(cycles)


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
    assert bench_name(MAX_STEP, False) == "whole_loop"


def test_bias_hold_holds_the_four_gate_nodes_at_their_operating_point_until_three_ns():
    from benches.loop import bias_hold_lines
    from jonspan.spice import SimulationError

    found = {"iref": 0.2401, "ibias": 0.2438, "xpump.pgate": 0.4112, "xpump.ngate": 0.3105, "vlo": 0.22}
    text = bias_hold_lines(found, "xcore.")
    assert "V_bias_hold1 bias_hold1 0 0.243800" in text
    assert "S_bias_hold0 iref bias_hold0" in text and "S_bias_hold3 xcore.xpump.ngate bias_hold3" in text
    assert "pwl(0 1 3.000e-09 1 3.020e-09 0)" in text and "ron=10 roff=1e+12" in text
    assert "vlo" not in text
    del found["xpump.ngate"]
    with pytest.raises(SimulationError):
        bias_hold_lines(found, "xcore.")
