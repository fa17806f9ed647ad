import numpy as np
import pytest
from scipy.integrate import solve_ivp

from jonspan.filter import Filter, Loop as Targets, design
from jonspan.model import (ModelError, PhaseLoop, acquisition_cycles, advance, first_edge,
                           locked_start, phase_step, settling_cycles, simulate, start_state, step_error_pct,
                           window_count)

FREF = 250e6
PERIOD = 1 / FREF
PARTS = design(Targets(icp=40e-6, kvco=2.1e9, n=16, fc=10e6, phase_margin=60, t31=0.4))


def loop(up=40e-6, down=40e-6, kvco=-2.1e9, f0=4.0e9):
    return PhaseLoop(PARTS, up, down, kvco, f0, 0.25, 16, FREF)


def filter_integral(current, start, stop, until):
    """Integral of vtune's deviation (V s) up to until, after a current pulse from start to stop, from the
    nodal equations of the filter. Time runs in ns and voltage in mV to keep the solver's scales near one."""
    p = PARTS

    def rates(into):
        def f(t, v):
            vcp, v2, vt, _ = v
            return [(into * 1e3 - (vcp - v2) / p.r2 - (vcp - vt) / p.r3) / p.c1 * 1e-9,
                    (vcp - v2) / (p.r2 * p.c2) * 1e-9, (vcp - vt) / (p.r3 * p.c3) * 1e-9, vt]
        return f

    state = [0.0, 0.0, 0.0, 0.0]
    for begin, end, into in ((start, stop, current), (stop, until, 0.0)):
        solution = solve_ivp(rates(into), (begin * 1e9, end * 1e9), state, method="Radau", rtol=1e-9, atol=1e-12)
        state = solution.y[:, -1]
    return state[3] * 1e-12


def test_first_correction_of_a_late_fb_matches_the_filter():
    # fb 40 ps late: up sinks 40 uA for 40 ps, and fb gains KVCO/N times the integral of vtune over a period
    model = loop(up=40e-6, down=25e-6)
    errors = phase_step(model, 0.25, 40e-12, 3)
    start = first_edge(model)
    integral = filter_integral(-40e-6, start, start + 40e-12, start + PERIOD + 40e-12)
    expected = 40e-12 - (-2.1e9 / 16) * integral * PERIOD
    assert errors[0] == pytest.approx(40e-12, abs=5e-15)
    assert errors[1] == pytest.approx(expected, abs=0.02 * (40e-12 - expected))
    assert 40e-12 - errors[1] > 3e-12


def test_first_correction_takes_the_gain_in_lock():
    # Kpd 1.5 times Icp: the 40 ps pulse moves the charge of 60 uA, not of 40 uA
    model = PhaseLoop(PARTS, 40e-6, 25e-6, -2.1e9, 4.0e9, 0.25, 16, FREF, kpd_over_icp=1.5)
    errors = phase_step(model, 0.25, 40e-12, 3)
    start = first_edge(model)
    integral = filter_integral(-60e-6, start, start + 40e-12, start + PERIOD + 40e-12)
    expected = 40e-12 - (-2.1e9 / 16) * integral * PERIOD
    assert errors[1] == pytest.approx(expected, abs=0.02 * (40e-12 - expected))
    ideal = phase_step(loop(up=40e-6, down=25e-6), 0.25, 40e-12, 3)
    assert (40e-12 - errors[1]) / (40e-12 - ideal[1]) == pytest.approx(1.5, rel=0.03)


def test_first_correction_of_an_early_fb_uses_the_down_current():
    model = loop(up=40e-6, down=25e-6)
    errors = phase_step(model, 0.25, -40e-12, 3)
    start = first_edge(model)
    integral = filter_integral(25e-6, start - 40e-12, start, start + PERIOD - 40e-12)
    expected = -40e-12 - (-2.1e9 / 16) * integral * PERIOD
    assert errors[1] == pytest.approx(expected, abs=0.02 * (expected + 40e-12))
    assert errors[1] + 40e-12 > 1.5e-12


def test_charge_of_a_pulse_ends_on_all_three_capacitors():
    model = loop()
    state = advance(model, start_state(0.25), -40e-6, 40e-12)
    charge = 40e-6 * 40e-12
    assert state[0] - 0.25 == pytest.approx(-charge / PARTS.c1, rel=0.03)
    settled = advance(model.__class__(PARTS, 40e-6, 40e-6, -1e-3, 1e-3, 0.25, 16, FREF), state, 0.0, 2e-6)
    total = PARTS.c1 + PARTS.c2 + PARTS.c3
    assert settled[:3] == pytest.approx(np.full(3, 0.25 - charge / total), abs=1e-3 * charge / total)


def test_step_settles_to_zero_with_overshoot():
    errors = phase_step(loop(), 0.25, 40e-12, 100)
    assert errors[1] < errors[0]
    assert abs(errors[-1]) < 0.5e-12
    assert errors.min() < -3e-12


def test_late_and_early_steps_mirror_with_equal_currents():
    late = phase_step(loop(), 0.25, 40e-12, 40)
    early = phase_step(loop(), 0.25, -40e-12, 40)
    assert early == pytest.approx(-late, abs=0.01 * 40e-12)
    weak_down = phase_step(loop(down=20e-6), 0.25, -40e-12, 40)
    assert np.max(np.abs(weak_down + late)) > 0.05 * 40e-12


def test_free_running_drift_has_the_known_slope():
    # a ring 0.1% fast with no pump: fb gains 4 ns * 0.1% / 1.001 each cycle
    errors = phase_step(loop(up=1e-15, down=1e-15, f0=4.0e9 * 1.001), 0.25, 40e-12, 20)
    slope = np.diff(errors)
    assert slope == pytest.approx(np.full(19, 4e-9 * (1 / 1.001 - 1)), rel=1e-4)


def test_more_current_settles_faster():
    slow = phase_step(loop(up=20e-6, down=20e-6), 0.25, 40e-12, 12)
    fast = phase_step(loop(), 0.25, 40e-12, 12)
    assert abs(fast[4]) < abs(slow[4])


def test_wrong_sign_does_not_settle():
    with pytest.raises(ModelError):
        phase_step(loop(kvco=+2.1e9), 0.25, 40e-12, 200)


def test_settling_cycles_of_a_known_decay():
    errors = 40e-12 * 0.8 ** np.arange(60)
    # 40 ps * 0.8^k falls below 0.8 ps after k = 18
    assert settling_cycles(errors, 0.8e-12) == 18
    with pytest.raises(ModelError):
        settling_cycles(40e-12 * 0.99 ** np.arange(30), 0.1e-12)
    with pytest.raises(ModelError):
        settling_cycles([1.0, np.nan, 0.0], 0.1)


def test_step_error_ignores_static_offsets_and_catches_half_responses():
    response = np.array([-40.0, -20.0, -5.0, 5.0, 2.0, 0.0]) * 1e-12
    assert step_error_pct(response + 6e-12, response, 6e-12, 0.0) == pytest.approx(0.0, abs=1e-9)
    assert step_error_pct(response, response / 2, 0.0, 0.0) == pytest.approx(50.0)
    assert step_error_pct(response / 2, response, 0.0, 0.0) == pytest.approx(100.0)
    with pytest.raises(ModelError):
        step_error_pct(response, response[:-1], 0.0, 0.0)
    with pytest.raises(ModelError):
        step_error_pct(response, response, np.nan, 0.0)
    with pytest.raises(ModelError):
        step_error_pct(np.zeros(4), np.ones(4), 0.0, 0.0)


def test_window_count_counts_both_div8_edges():
    assert window_count(0.0, 128.0, 16) == 512
    assert window_count(3.2, 131.1, 16) == 511
    assert window_count(0.0, 128.0, 10) == 320


def test_acquisition_from_a_frequency_error():
    # 5% fast at the release: the loop pulls in without losing a cycle, so the first window passes
    assert acquisition_cycles(loop(f0=4.2e9), 0.25) == 128
    # a pump too weak to pull in slips cycle after cycle, so no window count comes within 1%
    with pytest.raises(ModelError):
        acquisition_cycles(loop(up=1e-9, down=1e-9, f0=4.2e9), 0.25, limit=512)


def test_simulate_rejects_garbled_input():
    model = loop()
    with pytest.raises(ModelError):
        simulate(model, start_state(0.25), [4e-9, 2e-9])
    with pytest.raises(ModelError):
        simulate(model, start_state(0.25), [np.nan])
    with pytest.raises(ModelError):
        simulate(model, [0.25, 0.25], [2e-9])
    with pytest.raises(ModelError):
        locked_start(model, 0.25, 3e-9)


def test_model_needs_a_third_order_filter_and_positive_currents():
    with pytest.raises(ModelError):
        PhaseLoop(Filter(c1=1e-12, c2=1e-11, r2=1e4), 40e-6, 40e-6, -2e9, 4e9, 0.25, 16, FREF)
    with pytest.raises(ModelError):
        PhaseLoop(PARTS, -40e-6, 40e-6, -2e9, 4e9, 0.25, 16, FREF)
    with pytest.raises(ModelError):
        PhaseLoop(PARTS, 40e-6, np.nan, -2e9, 4e9, 0.25, 16, FREF)
