import numpy as np

from benches.loop_full import cycles_to_lock


def test_cycles_to_lock_counts_until_the_error_stays_near_its_end():
    # within 0.8 ps of the last value (2.0 ps) from cycle 3 on
    errors = np.array([40, 20, 5, 2.5, 2.1, 1.9, 2.0, 2.0]) * 1e-12
    assert cycles_to_lock(errors, 0.8e-12) == 3
    # an undershoot that comes back counts until it is back
    errors = np.array([40, 10, -3, -1, 1.5, 2.0, 2.0, 2.0]) * 1e-12
    assert cycles_to_lock(errors, 0.8e-12) == 4


def test_cycles_to_lock_is_none_for_a_run_that_never_settles():
    assert cycles_to_lock(np.array([40, 20, 10, 5]) * 1e-12, 0.8e-12) is None
