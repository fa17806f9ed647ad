import math

import pytest

from jonspan.filter import E12, Filter, Loop, crossover, design, nearest, rounded, time_constants

SECOND = Loop(icp=1e-3, kvco=60e6, n=39200, fc=10e3, phase_margin=49.2, gamma=1.024)
THIRD = Loop(icp=4e-3, kvco=30e6, n=23200, fc=2e3, phase_margin=47.16, gamma=1.136, t31=0.6)


# Banerjee's worked examples, chapters 38 and 39
def test_second_order_example():
    parts = design(SECOND)
    assert parts.c1 == pytest.approx(0.145e-9, rel=4e-3)
    assert parts.c2 == pytest.approx(0.906e-9, rel=1e-3)
    assert parts.r2 == pytest.approx(47.78e3, rel=1e-3)
    assert parts.c3 == 0 and parts.r3 == 0


def test_third_order_example():
    parts = design(THIRD)
    assert parts.c1 == pytest.approx(6.581e-9, rel=1e-3)
    assert parts.c2 == pytest.approx(85.59e-9, rel=1e-3)
    assert parts.c3 == pytest.approx(0.466e-9, rel=1e-3)
    assert parts.r2 == pytest.approx(2.584e3, rel=1e-3)
    assert parts.r3 == pytest.approx(33.88e3, rel=1e-3)


def test_third_order_time_constants():
    t1, t2, t3 = time_constants(THIRD)
    assert t1 == pytest.approx(20.333e-6, rel=1e-3)
    assert t2 == pytest.approx(221.12e-6, rel=1e-3)
    assert t3 == pytest.approx(12.200e-6, rel=1e-3)


def test_e24_check():
    parts = rounded(design(SECOND))
    assert (parts.c1, parts.c2, parts.r2) == pytest.approx((150e-12, 910e-12, 47e3))
    fc, margin = crossover(parts, SECOND.icp, SECOND.kvco, SECOND.n)
    assert fc == pytest.approx(9.84e3, abs=10)
    assert margin == pytest.approx(48.8, abs=0.1)


def test_dividing_by_two_pi_once_is_caught():
    wrong = design(Loop(icp=1e-3 / (2 * math.pi), kvco=60e6, n=39200, fc=10e3, phase_margin=49.2, gamma=1.024))
    assert wrong.c1 == pytest.approx(23.2e-12, rel=1e-2)
    fc, margin = crossover(wrong, 1e-3, 60e6, 39200)
    assert fc == pytest.approx(37.0e3, rel=1e-2)
    assert margin == pytest.approx(30.0, abs=0.5)


def test_design_meets_its_own_targets():
    for loop in (SECOND, THIRD):
        fc, margin = crossover(design(loop), loop.icp, loop.kvco, loop.n)
        assert fc == pytest.approx(loop.fc, rel=1e-6)
        assert margin == pytest.approx(loop.phase_margin, abs=1e-4)


def test_sampling_delay_costs_phase():
    loop = Loop(icp=40e-6, kvco=2.1e9, n=16, fc=10e6, phase_margin=60, t31=0.4)
    parts = design(loop)
    fc, margin = crossover(parts, loop.icp, loop.kvco, loop.n, delay=2e-9)
    assert fc == pytest.approx(10e6, rel=1e-6)
    assert margin == pytest.approx(60 - 7.2, abs=0.01)
    fc_slow, _ = crossover(parts, loop.icp / 2, loop.kvco, loop.n)
    assert fc_slow < 0.7 * fc


def test_rounding_series():
    assert nearest(47.78e3) == pytest.approx(47e3)
    assert nearest(0.906e-9) == pytest.approx(0.91e-9)
    assert nearest(0.85e-9, E12) == pytest.approx(0.82e-9)
    assert nearest(0.95e-9, E12) == pytest.approx(1.0e-9)
    assert nearest(9.3) == pytest.approx(9.1)
    assert nearest(9.3, E12) == pytest.approx(10.0)


@pytest.mark.parametrize("change", [
    {"icp": -1e-3}, {"icp": 0.0}, {"kvco": float("nan")}, {"n": -5},
    {"phase_margin": 90}, {"phase_margin": 95}, {"phase_margin": 0},
    {"t31": -0.1}, {"t31": 1.2},
])
def test_bad_inputs_raise(change):
    fields = dict(icp=1e-3, kvco=60e6, n=39200, fc=10e3, phase_margin=49.2, gamma=1.024, t31=0.3)
    fields.update(change)
    with pytest.raises(ValueError):
        Loop(**fields)


def test_rounding_rejects_nonpositive():
    with pytest.raises(ValueError):
        nearest(-1.0)


def test_crossover_rejects_bad_gain():
    with pytest.raises(ValueError):
        crossover(Filter(c1=1e-12, c2=1e-11, r2=1e4), -1e-6, 1e9, 16)
