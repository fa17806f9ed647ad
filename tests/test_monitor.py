import math
from types import SimpleNamespace

import numpy as np
import pytest

import benches.monitor as bench
from jonspan import monitor
from jonspan.measure import MeasurementError
from jonspan.spice import SimulationError

VDD = 0.7


def test_code_64_is_an_eighth_and_a_code_is_a_sixteen_hundredth():
    assert monitor.code_ratio(64) == pytest.approx(1 / 8, abs=1e-15)
    assert monitor.code_ratio(65) - monitor.code_ratio(64) == pytest.approx(1 / 1600)
    assert monitor.code_ratio(0) == pytest.approx(1 / 8 - 64 / 1600)
    with pytest.raises(MeasurementError):
        monitor.code_ratio(200)


@pytest.mark.parametrize("volts, ps", [(2.8e-3, 1.0), (-2.8e-3, -1.0), (5.6e-3, 2.0)])
def test_a_level_reads_as_its_spacing(volts, ps):
    assert monitor.spacing_ps(volts, VDD) == pytest.approx(ps, rel=1e-9)


def test_a_code_at_4ghz_is_0_156_ps():
    assert monitor.spacing_ps(VDD / 1600, VDD) == pytest.approx(0.15625, rel=1e-9)
    with pytest.raises(MeasurementError):
        monitor.spacing_ps(1e-3, 0.0)


def square(highs, period=4e-9, step=10e-12):
    """out high or low through each period in turn."""
    time = np.arange(0, period * len(highs), step)
    out = np.array([VDD if highs[int(t // period)] else 0.0 for t in time])
    return time, out


def test_decisions_read_each_period():
    time, out = square([True, False, False, True])
    assert monitor.decisions(time, out, [2e-9, 6e-9, 10e-9, 14e-9], VDD) == [True, False, False, True]


def test_a_decision_at_mid_swing_or_outside_the_run_fails():
    time, out = square([True, False])
    with pytest.raises(MeasurementError):
        monitor.decisions(time, 0.5 * out + 0.1, [2e-9], VDD)
    with pytest.raises(MeasurementError):
        monitor.decisions(time, out, [20e-9], VDD)
    with pytest.raises(MeasurementError):
        monitor.decisions([], [], [0.0], VDD)


def test_the_flip_lies_between_the_last_high_and_the_first_low_in_any_order():
    codes = [76, 90, 77, 89, 80, 84, 83, 81, 82, 85, 86, 87, 88, 78, 79]
    highs = [code <= 83 for code in codes]
    assert monitor.flip_code(codes, highs) == 83.5
    assert monitor.flip_code(codes[::-1], highs[::-1]) == 83.5
    assert monitor.flip_code([10, 11], [True, False]) == 10.5


@pytest.mark.parametrize("codes, highs", [
    ([1, 2, 3, 4], [False, False, True, True]),   # inverted decision
    ([1, 2, 3, 4], [True, True, True, True]),     # never flips
    ([1, 2, 3, 4], [False, False, False, False]),
    ([1, 2, 3, 4], [True, False, True, False]),   # flips twice
    ([1, 2, 2, 3], [True, True, False, False]),   # a code twice
    ([1, 2, 5, 6], [True, True, False, False]),   # a gap at the flip
    ([1, 2, 3], [True, False]),                   # a decision missing
])
def test_a_scan_that_cannot_be_read_fails(codes, highs):
    with pytest.raises(MeasurementError):
        monitor.flip_code(codes, highs)


def test_the_threshold_lies_between_taps():
    taps = {83: 0.100, 84: 0.102}
    assert monitor.threshold(taps, 83.5) == pytest.approx(0.101)
    assert monitor.threshold(taps, 84) == pytest.approx(0.102)
    with pytest.raises(MeasurementError):
        monitor.threshold(taps, 84.5)


def test_the_worst_is_the_largest_magnitude_in_either_order():
    assert monitor.worst({1: 0.3, 2: -0.5}) == (2, -0.5)
    assert monitor.worst({1: -0.5, 2: 0.3}) == (1, -0.5)
    assert monitor.worst({1: 0.2, 2: 0.6}) == (2, 0.6)
    assert monitor.worst({1: 0.6, 2: 0.2}) == (1, 0.6)
    with pytest.raises(MeasurementError):
        monitor.worst({})
    with pytest.raises(MeasurementError):
        monitor.worst({1: float("nan")})


def test_spread():
    assert monitor.spread({1: 0.3, 2: -0.5, 3: 0.1}) == pytest.approx(0.8)
    with pytest.raises(MeasurementError):
        monitor.spread({})


def decay(amplitude, tau=2e-9, start=5e-9, stop=40e-9, step=5e-12, final=0.1):
    time = np.arange(0, stop + step / 2, step)
    value = np.where(time < start, final + amplitude, final + amplitude * np.exp(-(time - start) / tau))
    return time, value


@pytest.mark.parametrize("amplitude", [28e-3, -28e-3])
def test_an_exponential_settles_at_tau_times_the_log_of_its_ratio(amplitude):
    time, value = decay(amplitude)
    found = monitor.settle_time(time, value, 5e-9, 40e-9, 0.1e-3)
    assert found == pytest.approx(2e-9 * math.log(28e-3 / 0.1e-3), rel=0.01)


def test_a_settled_level_gives_zero_and_a_short_window_fails():
    time, value = decay(0.0)
    assert monitor.settle_time(time, value, 5e-9, 40e-9, 0.1e-3) == 0.0
    time, value = decay(28e-3, tau=20e-9)
    with pytest.raises(MeasurementError):
        monitor.settle_time(time, value, 5e-9, 40e-9, 0.1e-3)
    with pytest.raises(MeasurementError):
        monitor.settle_time(time, value, 5e-9, 60e-9, 0.1e-3)


def test_power_is_the_mean_over_whole_periods():
    time = np.arange(0, 10e-9, 1e-12)
    current = -(20e-6 + 15e-6 * np.sin(2 * math.pi * time / 4e-9))
    assert monitor.mean_power(time, current, VDD, 1e-9, 4e-9, 2) == pytest.approx(VDD * 20e-6, rel=1e-4)
    assert monitor.mean_power(time, 2 * current, VDD, 1e-9, 4e-9, 1) == pytest.approx(VDD * 40e-6, rel=1e-4)


def test_power_with_the_wrong_sign_or_outside_the_run_fails():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(MeasurementError):
        monitor.mean_power(time, np.full(time.size, 1e-6), VDD, 1e-9, 4e-9, 1)
    with pytest.raises(MeasurementError):
        monitor.mean_power(time, np.full(time.size, -1e-6), VDD, 1e-9, 4e-9, 3)
    with pytest.raises(MeasurementError):
        monitor.mean_power(time, np.full(time.size, np.nan), VDD, 1e-9, 4e-9, 1)


def test_the_scan_compares_each_code_once_around_the_level():
    codes, changes, rises = bench.scan_plan()
    assert sorted(codes) == list(range(76, 91))
    assert codes[-1] == 83
    assert all(rise - change == pytest.approx(bench.CODE_TO_SAMPLE) for change, rise in zip(changes, rises))


def test_code_sources_carry_each_bit():
    text = bench.code_sources([0.0, 1e-9], [83, 84], VDD)
    lines = text.splitlines()
    assert lines[0].startswith("Vcode0 code0 0 pwl(0.000000e+00 7.000000e-01")   # 83 is odd
    assert lines[2].startswith("Vcode2 code2 0 pwl(0.000000e+00 0.000000e+00")   # 84 sets bit 2
    assert "1.000000e-09 0.000000e+00 1.020000e-09 7.000000e-01" in lines[2]


class FakeSession:
    """Writes a waveform file as a run of the residual deck would."""

    def __init__(self, folder, write):
        self.folder = folder
        self.corner = SimpleNamespace(vdd=VDD)
        self.write = write

    def path(self, name):
        return self.folder / name

    def run(self, name, deck, stop_time=None, netlist=None):
        self.write(self.path(f"{name}.txt"))


def ideal_taps():
    return {code: VDD * monitor.code_ratio(code) for code in range(70, 100)}


def scan_waves(flip_below, level_shift=0.0):
    """out high for codes below flip_below through each decision, as wrdata writes it."""
    codes, changes, rises = bench.scan_plan()

    def write(path):
        time = np.arange(0, rises[-1] + 2 * bench.READ_AFTER, 20e-12)
        out = np.zeros(time.size)
        for code, rise in zip(codes, rises):
            out[(time >= rise) & (time < rise + bench.SAMPLE_PERIOD)] = VDD if code < flip_below else 0.0
        level = np.full(time.size, VDD * monitor.code_ratio(bench.LEVEL_CODE) + level_shift)
        np.savetxt(path, np.column_stack([time, out, time, level]))
    return write


@pytest.mark.parametrize("flip_below, residual_ps", [(84, 0.0), (86, 2 * 0.15625), (82, -2 * 0.15625)])
def test_a_residual_run_reads_the_flip_against_the_level(tmp_path, flip_below, residual_ps):
    session = FakeSession(tmp_path, scan_waves(flip_below, -0.1e-3))
    flip, residual, shift, recovery = bench.residual_run(session, "residual", None, ideal_taps())
    assert flip == flip_below - 0.5
    assert recovery == 0.0
    assert residual == pytest.approx(residual_ps, abs=1e-9)
    assert shift == pytest.approx(-0.1e-3, abs=1e-9)


def test_a_garbled_or_missing_residual_run_fails(tmp_path):
    session = FakeSession(tmp_path, lambda path: path.write_text("0 0.7 0 0.1\n1e-9 oops 1e-9 0.1\n"))
    with pytest.raises(SimulationError):
        bench.residual_run(session, "residual", None, ideal_taps())
    session = FakeSession(tmp_path, lambda path: None)
    with pytest.raises(SimulationError):
        bench.residual_run(session, "missing", None, ideal_taps())


@pytest.mark.parametrize("slope", [0.0, 2e3, -2e3])
def test_ripple_is_half_the_swing_with_the_drift_taken_out(slope):
    time = np.arange(0, 5e-9, 0.5e-12)
    value = 0.0875 + slope * time + 0.2e-3 * np.sin(2 * math.pi * 4e9 * time)
    assert monitor.ripple(time, value, 1e-9, 0.25e-9, 4) == pytest.approx(0.2e-3, rel=0.01)
    assert monitor.ripple(time, 2 * value, 1e-9, 0.25e-9, 4) == pytest.approx(0.4e-3, rel=0.01)


def test_ripple_outside_the_run_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(MeasurementError):
        monitor.ripple(time, np.zeros(time.size), 1e-9, 0.25e-9, 8)
