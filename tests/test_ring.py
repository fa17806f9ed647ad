import numpy as np
import pytest

from jonspan import ring
from jonspan.measure import MeasurementError

VTUNE = [0.15, 0.20, 0.25, 0.30, 0.35]


# fine range

def test_fine_range_of_known_band():
    # 4.4 to 3.6 GHz: 0.8 over a centre of 4.0 is 20%
    assert ring.fine_range_pct([4.4e9, 4.2e9, 4.0e9, 3.8e9, 3.6e9]) == pytest.approx(20.0)


def test_fine_range_does_not_depend_on_order():
    assert ring.fine_range_pct([3.6e9, 4.4e9, 4.0e9]) == pytest.approx(20.0)


@pytest.mark.parametrize("curve", [[], [4e9], [4e9, float("nan")], [4e9, -1e9], [[4e9, 3e9]]])
def test_fine_range_rejects_bad_curves(curve):
    with pytest.raises(ring.RingError):
        ring.fine_range_pct(curve)


# overlap

def test_overlap_of_two_known_bands():
    # slower band tops at 4.1 GHz, faster band starts at 3.9 GHz: 0.2 over 4.0 is 5%
    slower = [4.1e9, 3.7e9, 3.3e9]
    faster = [4.6e9, 4.2e9, 3.9e9]
    assert ring.overlap_pct(slower, faster) == pytest.approx(5.0)


def test_gap_is_negative():
    assert ring.overlap_pct([3.9e9, 3.5e9], [4.5e9, 4.1e9]) == pytest.approx(-100 * 0.2 / 4.0)


def test_swapped_bands_are_rejected():
    slower = [4.1e9, 3.7e9, 3.3e9]
    faster = [4.6e9, 4.2e9, 3.9e9]
    with pytest.raises(ring.RingError):
        ring.overlap_pct(faster, slower)
    with pytest.raises(ring.RingError):
        ring.overlap_pct([4e9, 3e9], [4e9, 3e9])


def test_overlap_min_picks_the_worst_pair_in_either_place():
    top = [6.0e9, 5.0e9]
    middle = [5.2e9, 4.3e9]       # 4% below top's bottom: overlap 0.2/5.1
    bottom = [4.4e9, 3.6e9]       # overlap 0.1/4.35
    wide = [5.6e9, 4.2e9]         # overlap with bottom 0.2/4.3
    first = ring.overlap_min_pct([top, middle, bottom])
    assert first == pytest.approx(100 * 0.1 / 4.35)
    second = ring.overlap_min_pct([top, wide, bottom])
    assert second == pytest.approx(100 * 0.2 / 4.3)
    assert ring.overlap_min_pct([[7e9, 5.9e9], top, middle]) == pytest.approx(100 * 0.1 / 5.95)


def test_overlap_needs_two_bands():
    with pytest.raises(ring.RingError):
        ring.overlap_min_pct([[4e9, 3e9]])


# KVCO

def test_local_kvco_of_a_line():
    curve = [4.4e9, 4.2e9, 4.0e9, 3.8e9, 3.6e9]
    assert ring.local_kvco(VTUNE, curve) == pytest.approx([4e9] * 4)
    assert ring.kvco_ratio(VTUNE, curve) == pytest.approx(1.0)


def test_kvco_ratio_of_a_bent_curve_in_both_orders():
    steep_late = [4.4e9, 4.3e9, 4.2e9, 4.0e9, 3.8e9]      # slopes 2, 2, 4, 4 GHz/V
    steep_early = [4.4e9, 4.2e9, 4.0e9, 3.9e9, 3.8e9]     # slopes 4, 4, 2, 2 GHz/V
    assert ring.kvco_ratio(VTUNE, steep_late) == pytest.approx(2.0)
    assert ring.kvco_ratio(VTUNE, steep_early) == pytest.approx(2.0)


def test_kvco_rejects_bad_points():
    with pytest.raises(ring.RingError):
        ring.local_kvco([0.15, 0.25], [4e9, 3.9e9, 3.8e9])
    with pytest.raises(ring.RingError):
        ring.local_kvco([0.25, 0.15, 0.35], [4e9, 3.9e9, 3.8e9])
    with pytest.raises(ring.RingError):
        ring.kvco_ratio([0.15, 0.25, 0.35], [4e9, 4e9, 3.8e9])


def test_kvco_at_target_keeps_the_sign():
    slope, vtune = ring.kvco_at(VTUNE, [4.4e9, 4.2e9, 4.0e9, 3.8e9, 3.6e9], 4.1e9)
    assert slope == pytest.approx(-4e9)
    assert vtune == pytest.approx(0.225)
    slope, vtune = ring.kvco_at(VTUNE, [3.6e9, 3.8e9, 4.0e9, 4.2e9, 4.4e9], 4.1e9)
    assert slope == pytest.approx(4e9)
    assert vtune == pytest.approx(0.275)
    with pytest.raises(ring.RingError):
        ring.kvco_at(VTUNE, [3.6e9, 3.8e9, 4.0e9, 4.2e9, 4.4e9], 5e9)


# ring waveform

def ring_wave(frequency, stop, high=0.5, step=1e-12):
    time = np.arange(0, stop, step)
    return time, 0.5 * high * (1 + np.sin(2 * np.pi * frequency * time)), np.full(time.size, 0.6e-3)


def test_cycle_figures_on_lowered_swing():
    time, value, current = ring_wave(4e9, 3e-9, high=0.45)
    frequency, mean = ring.cycle_figures(time, value, 0.5e-9, current)
    assert frequency == pytest.approx(4e9, rel=1e-4)
    assert mean == pytest.approx(0.6e-3)
    time, value, _ = ring_wave(2e9, 5e-9)
    assert ring.cycle_figures(time, value, 1e-9)[0] == pytest.approx(2e9, rel=1e-4)


def test_cycle_figures_rejects_a_stopped_ring():
    time = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(MeasurementError):
        ring.cycle_figures(time, np.full(time.size, 0.3), 1e-9)
    time, value, _ = ring_wave(1e9, 3e-9)
    with pytest.raises(MeasurementError):
        ring.cycle_figures(time, value, 1e-9)
    with pytest.raises(MeasurementError):
        ring.cycle_figures(time[:5], value[:5], 0.0)


# decks

def test_band_sources_are_binary_with_band0_the_lsb():
    text = ring.band_sources(8)
    assert "Vband3 band3 0 {vdd}" in text and "Vband0 band0 0 {0}" in text
    text = ring.band_sources(1)
    assert "Vband0 band0 0 {vdd}" in text and "Vband3 band3 0 {0}" in text
    with pytest.raises(ring.RingError):
        ring.band_sources(16)


def test_latched_states_hold_pairs_equal_and_alternate():
    text = ring.latched_state(0)
    assert "v(ph0)=0 v(ph4)=0" in text and "v(ph5)=0.5 v(ph1)=0.5" in text
    assert "v(ph7)=0.5 v(ph3)=0.5" in text
    assert "v(ph0)=0.5 v(ph4)=0.5" in ring.latched_state(1)
    with pytest.raises(ring.RingError):
        ring.startup_deck("sideways")


def test_run_plan_gives_fifty_steps_a_cycle_and_enough_cycles():
    for band in (0, 15):
        step, settle, stop = ring.run_plan(band)
        estimate = ring.estimate_hz(band)
        assert 1 / (estimate * step) >= 50
        assert step <= ring.MAX_STEP
        assert (stop - settle) * 0.87 * estimate >= ring.MEASURE_CYCLES


def test_startup_window_holds_five_cycles_at_every_corner():
    for process in ("tt", "ss", "ff"):
        step, window, stop = ring.startup_plan(8, process)
        estimate = ring.estimate_hz(8, process)
        assert (stop - window) * 0.87 * estimate >= ring.MEASURE_CYCLES
        assert window >= 3e-9
    assert ring.estimate_hz(8, "ss") < ring.estimate_hz(8, "tt") < ring.estimate_hz(8, "ff")


def test_lock_point_takes_the_crossing_nearest_vmid_in_either_order():
    from benches.ring import lock_point

    near = [4.4e9, 4.2e9, 4.0e9, 3.8e9, 3.6e9]          # 4.0 GHz at 0.25 V
    far = [4.2e9, 4.0e9, 3.8e9, 3.6e9, 3.4e9]           # 4.0 GHz at 0.20 V
    slow = [3.0e9, 2.9e9, 2.8e9, 2.7e9, 2.6e9]
    currents = [[1e-3, 2e-3, 3e-3, 4e-3, 5e-3]] * 3
    band, vtune, slope, current = lock_point([far, near, slow], currents)
    assert (band, vtune, current) == (1, pytest.approx(0.25), 3e-3)
    assert slope == pytest.approx(-4e9)
    band, vtune, _, _ = lock_point([near, far, slow], currents)
    assert (band, vtune) == (0, pytest.approx(0.25))
    assert lock_point([slow, slow], currents) is None
