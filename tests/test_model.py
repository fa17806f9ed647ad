import numpy as np
import pytest

from jonspan.filter import Filter, Loop as Targets, design
from jonspan.model import Loop, ModelError, agreement_pct, phase_step

FREF = 250e6
PARTS = design(Targets(icp=40e-6, kvco=2.1e9, n=16, fc=10e6, phase_margin=60, t31=0.4))


def loop(icp=40e-6, kvco=-2.1e9, f0=4.0e9):
    return Loop(PARTS, icp, icp, kvco, f0, 0.25, 16, FREF)


def test_step_settles_to_zero_with_overshoot():
    errors = phase_step(loop(), 0.25, 40e-12, 100)
    assert errors[0] == pytest.approx(40e-12, abs=1e-15)
    assert abs(errors[-1]) < 0.5e-12
    assert errors.min() < -3e-12


def test_free_running_drift_has_the_known_slope():
    # a ring 0.1% fast with no pump: fb gains 4 ns * 0.1% / 1.001 each cycle
    errors = phase_step(loop(icp=1e-15, f0=4.0e9 * 1.001), 0.25, 40e-12, 20)
    slope = np.diff(errors)
    assert slope == pytest.approx(np.full(19, 4e-9 * (1 / 1.001 - 1)), rel=1e-4)


def test_more_current_settles_faster():
    slow = phase_step(loop(icp=20e-6), 0.25, 40e-12, 12)
    fast = phase_step(loop(icp=40e-6), 0.25, 40e-12, 12)
    assert abs(fast[4]) < abs(slow[4])


def test_wrong_sign_does_not_settle():
    with pytest.raises(ModelError):
        phase_step(loop(kvco=+2.1e9), 0.25, 40e-12, 200)


def test_agreement_of_known_responses():
    reference = np.array([40.0, 20.0, 5.0, -5.0, -2.0, 0.0]) * 1e-12
    assert agreement_pct(reference, reference) == 0
    assert agreement_pct(reference, reference + 3e-12) == pytest.approx(0.0, abs=1e-9)
    half = reference / 2
    assert agreement_pct(reference, half) == pytest.approx(50.0)
    assert agreement_pct(half, reference) == pytest.approx(100.0)


def test_agreement_rejects_garbled_input():
    with pytest.raises(ModelError):
        agreement_pct([1.0, 2.0], [1.0])
    with pytest.raises(ModelError):
        agreement_pct([1.0, float("nan")], [1.0, 2.0])
    with pytest.raises(ModelError):
        agreement_pct([1.0, 1.0], [1.0, 2.0])


def test_model_needs_a_third_order_filter_and_positive_currents():
    with pytest.raises(ModelError):
        Loop(Filter(c1=1e-12, c2=1e-11, r2=1e4), 40e-6, 40e-6, -2e9, 4e9, 0.25, 16, FREF)
    with pytest.raises(ModelError):
        Loop(PARTS, -40e-6, 40e-6, -2e9, 4e9, 0.25, 16, FREF)
