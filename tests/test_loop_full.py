import numpy as np
import pytest

from benches.loop_full import cycle_table, cycles_to_lock
from jonspan.measure import MeasurementError

PERIOD = 4e-9
VDD = 0.7


def clocks(errors, start=2e-9):
    """ref edges one period apart from start, and fb edges errors after them (positive: fb late)."""
    time = np.arange(0, start + (len(errors) + 0.5) * PERIOD, 1e-12)
    ref = np.zeros_like(time)
    fb = np.zeros_like(time)
    for cycle, error in enumerate(errors):
        rise = start + cycle * PERIOD
        ref[(time >= rise) & (time < rise + PERIOD / 2)] = VDD
        fb[(time >= rise + error) & (time < rise + error + PERIOD / 2)] = VDD
    return time, ref, fb


def test_cycle_table_gives_each_cycles_error_and_vtune():
    errors = [40e-12, 20e-12, 10e-12, 5e-12, -3e-12]
    time, ref, fb = clocks(errors)
    vtune = 0.3 + 0.01 * time / time[-1]
    cycles, measured, vtune_at = cycle_table(time, ref, fb, vtune, VDD / 2, PERIOD)
    assert list(cycles) == [0, 1, 2, 3, 4]
    assert measured == pytest.approx(errors, abs=1.5e-12)
    # vtune read at each ref edge, 2 ns plus whole periods into the run
    assert vtune_at[1] == pytest.approx(0.3 + 0.01 * (2e-9 + PERIOD) / time[-1], abs=1e-5)


def test_cycle_table_keeps_the_sign_of_an_early_fb():
    time, ref, fb = clocks([-30e-12, -30e-12, -30e-12])
    assert cycle_table(time, ref, fb, np.zeros_like(time), VDD / 2, PERIOD)[1] == pytest.approx([-30e-12] * 3, abs=1.5e-12)
    # ref and fb swapped reads the opposite sign
    assert cycle_table(time, fb, ref, np.zeros_like(time), VDD / 2, PERIOD)[1] == pytest.approx([30e-12] * 3, abs=1.5e-12)


def test_cycle_table_fails_on_a_missing_fb_edge():
    time, ref, fb = clocks([10e-12] * 4)
    fb[(time > 2e-9 + PERIOD - 1e-9) & (time < 2e-9 + 2 * PERIOD - 1e-9)] = 0.0
    with pytest.raises(MeasurementError):
        cycle_table(time, ref, fb, np.zeros_like(time), VDD / 2, PERIOD)


def test_cycles_to_lock_counts_until_the_error_stays_near_its_end():
    # within 0.8 ps of the last value (2.0 ps) from cycle 3 on
    errors = np.array([40, 20, 5, 2.5, 2.1, 1.9, 2.0, 2.0]) * 1e-12
    assert cycles_to_lock(errors, 0.8e-12) == 3
    # a run that never settles has no count
    assert cycles_to_lock(np.array([40, 20, 10, 5]) * 1e-12, 0.8e-12) is None
