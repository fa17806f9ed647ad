import numpy as np
import pytest

from jonspan import spur
from jonspan.measure import MeasurementError

FREF = 250e6
PERIOD = 1 / FREF


def uneven_time(cycles, seed=3):
    steps = np.random.default_rng(seed).uniform(2e-12, 20e-12, int(cycles * PERIOD / 10e-12) + 200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= cycles * PERIOD + 50e-12]


# one DFT bin

def test_tone_amplitude_of_a_known_sine():
    time = uneven_time(10)
    value = 0.25 + 7e-6 * np.sin(2 * np.pi * FREF * time + 0.4)
    assert spur.tone_amplitude(time, value, FREF, PERIOD, 8) == pytest.approx(7e-6, rel=0.01)


def test_tone_amplitude_ignores_other_harmonics_and_a_ramp():
    time = uneven_time(10)
    value = (3e-6 * np.cos(2 * np.pi * FREF * time) + 20e-6 * np.sin(4 * np.pi * FREF * time)
             + 5e3 * time)
    assert spur.tone_amplitude(time, value, FREF, 0.0, 9) == pytest.approx(3e-6, rel=0.01)


def test_tone_amplitude_at_a_wrong_frequency_is_small():
    time = uneven_time(10)
    value = 1e-3 * np.sin(2 * np.pi * FREF * time)
    assert spur.tone_amplitude(time, value, 2 * FREF, 0.0, 8) < 1e-5
    doubled = 1e-3 * np.sin(4 * np.pi * FREF * time)
    assert spur.tone_amplitude(time, doubled, FREF, 0.0, 8) < 1e-5


def test_tone_amplitude_rejects_garbled_input():
    time = uneven_time(10)
    value = np.sin(2 * np.pi * FREF * time)
    with pytest.raises(MeasurementError):
        spur.tone_amplitude(time, value[:-1], FREF, 0.0, 8)
    broken = value.copy()
    broken[40] = np.nan
    with pytest.raises(MeasurementError):
        spur.tone_amplitude(time, broken, FREF, 0.0, 8)
    with pytest.raises(MeasurementError):
        spur.tone_amplitude(time[::-1], value, FREF, 0.0, 8)
    with pytest.raises(MeasurementError):
        spur.tone_amplitude(time, value, FREF, 0.0, 12)
    with pytest.raises(MeasurementError):
        spur.tone_amplitude(time, value, FREF, 0.0, 2.5)
    with pytest.raises(MeasurementError):
        spur.tone_amplitude(time[::400], value[::400], FREF, 0.0, 8)


# narrow-band FM

def test_spur_dbc_of_a_known_ripple():
    assert spur.spur_dbc(2.1e9, 2e-3, FREF) == pytest.approx(-41.51, abs=0.01)
    assert spur.spur_dbc(-2.1e9, 2e-3, FREF) == pytest.approx(-41.51, abs=0.01)
    assert spur.spur_dbc(4e9, 1e-3, FREF) == pytest.approx(-41.94, abs=0.01)


def test_spur_dbc_rejects_bad_input():
    for arguments in ((4e9, 0.0, FREF), (0.0, 1e-3, FREF), (4e9, 1e-3, 0.0), (4e9, np.nan, FREF)):
        with pytest.raises(MeasurementError):
            spur.spur_dbc(*arguments)


def test_level_shift_db_of_known_ratios():
    assert spur.level_shift_db(1e-6, 2e-6) == pytest.approx(6.0206, abs=1e-4)
    assert spur.level_shift_db(2e-6, 1e-6) == pytest.approx(6.0206, abs=1e-4)
    assert spur.level_shift_db(10e-6, 10.1e-6) == pytest.approx(0.0864, abs=1e-4)
    assert spur.level_shift_db(7e-6, 7e-6) == 0.0


def test_level_shift_db_rejects_bad_input():
    for arguments in ((0.0, 1e-6), (1e-6, 0.0), (-1e-6, 1e-6), (1e-6, np.nan), (np.inf, 1e-6)):
        with pytest.raises(MeasurementError):
            spur.level_shift_db(*arguments)


# charge and zero-charge offset

def test_charge_per_cycle_of_pulses():
    time = np.linspace(0, 6 * PERIOD, 600001)
    phase = np.mod(time, PERIOD)
    current = np.where((phase > 1e-9) & (phase < 1e-9 + 10e-12), -40e-6, 0.0)
    assert spur.charge_per_cycle(time, current, FREF, PERIOD, 4) == pytest.approx(-400e-18, rel=0.01)
    assert spur.charge_per_cycle(time, -current, FREF, 0.0, 5) == pytest.approx(400e-18, rel=0.01)
    with pytest.raises(MeasurementError):
        spur.charge_per_cycle(time, current, FREF, 2 * PERIOD, 5)


def test_zero_charge_offset_of_a_line():
    offsets = np.array([0.0, 10e-12])
    charges = -40e-6 * (offsets - 6.5e-12)
    assert spur.zero_charge_offset(offsets, charges) == pytest.approx(6.5e-12, abs=1e-15)
    assert spur.zero_charge_offset(offsets[::-1], charges[::-1]) == pytest.approx(6.5e-12, abs=1e-15)
    assert spur.zero_charge_offset(offsets, -charges) == pytest.approx(6.5e-12, abs=1e-15)


def test_zero_charge_offset_rejects_flat_far_and_garbled():
    offsets = [0.0, 10e-12]
    with pytest.raises(MeasurementError):
        spur.zero_charge_offset(offsets, [100e-18, 100e-18])
    with pytest.raises(MeasurementError):
        spur.zero_charge_offset(offsets, [10e-15, 9.6e-15])
    with pytest.raises(MeasurementError):
        spur.zero_charge_offset(offsets, [1e-16])
    with pytest.raises(MeasurementError):
        spur.zero_charge_offset([0.0, 0.0], [1e-16, -1e-16])


# clamp settling

def test_settle_time_of_exponentials():
    time = np.linspace(0, 5e-6, 50001)
    tau, step = 300e-9, 1e-6
    after = np.clip(time - step, 0, None)
    falling = np.where(time < step, 0.25, 0.15 + 0.1 * np.exp(-after / tau))
    rising = np.where(time < step, 0.15, 0.35 - 0.2 * np.exp(-after / tau))
    assert spur.settle_time(time, falling, step, 0.15, 1e-3) == pytest.approx(tau * np.log(100), rel=1e-3)
    assert spur.settle_time(time, rising, step, 0.35, 1e-3) == pytest.approx(tau * np.log(200), rel=1e-3)


def test_settle_time_edge_cases():
    time = np.linspace(0, 1e-6, 1001)
    assert spur.settle_time(time, np.full_like(time, 0.25), 0.1e-6, 0.2502, 1e-3) == 0.0
    with pytest.raises(MeasurementError):
        spur.settle_time(time, 0.25 - 0.1 * time / 1e-6, 0.1e-6, 0.1, 1e-3)
    with pytest.raises(MeasurementError):
        spur.settle_time(time, np.full_like(time, 0.25), 2e-6, 0.25, 1e-3)
    with pytest.raises(MeasurementError):
        spur.settle_time(time, np.full_like(time, 0.25), 0.1e-6, 0.25, 0.0)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-6, 101)
    value = 0.1 + 0.2 * time / 1e-6
    assert spur.window_mean(time, value, 0.25e-6, 0.75e-6) == pytest.approx(0.2, abs=1e-9)
    assert spur.window_mean(time, value, 0.0, 0.5e-6) == pytest.approx(0.15, abs=1e-9)
    with pytest.raises(MeasurementError):
        spur.window_mean(time, value, 0.5e-6, 1.5e-6)
    with pytest.raises(MeasurementError):
        spur.window_mean(time, value, 0.5e-6, 0.5e-6)


# step halving

def test_halving_shifts_pair_each_step_with_its_half():
    shifts = spur.halving_shifts({2e-12: -70.0, 4e-12: -70.4, 8e-12: -68.9})
    assert list(shifts) == [4e-12, 8e-12]
    assert shifts[4e-12] == pytest.approx(0.4)
    assert shifts[8e-12] == pytest.approx(1.5)
    assert spur.halving_shifts({8e-12: -70.4, 4e-12: -70.0}) == {8e-12: pytest.approx(0.4)}
    assert spur.halving_shifts({4e-12: -70.0, 8e-12: -70.4}) == {8e-12: pytest.approx(0.4)}


def test_halving_shifts_skip_steps_without_a_half():
    assert spur.halving_shifts({2e-12: -70.0, 6e-12: -71.0}) == {}
    assert spur.halving_shifts({4e-12: -70.0}) == {}


def test_halving_shifts_reject_garbled_input():
    with pytest.raises(MeasurementError):
        spur.halving_shifts({2e-12: -70.0, 4e-12: np.nan})
    with pytest.raises(MeasurementError):
        spur.halving_shifts({0.0: -70.0, 4e-12: -70.0})
    with pytest.raises(MeasurementError):
        spur.halving_shifts({-2e-12: -70.0, 4e-12: -70.0})
