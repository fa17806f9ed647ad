import numpy as np
import pytest

from jonspan import ring
from jonspan.measure import MeasurementError

VTUNE = list(ring.VTUNE_POINTS)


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
    assert ring.local_kvco(VTUNE, curve) == pytest.approx([5e9] * 4)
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
        ring.startup_deck("sideways", 1e-9)


def test_run_plan_is_sized_from_the_measured_periods():
    # 250 ps fastest and 400 ps slowest cycle: 5 ps steps, settling and 3.5 cycles of the slowest to spare
    step, settle, stop = ring.run_plan(250e-12, 400e-12)
    assert step == pytest.approx(5e-12)
    assert settle == pytest.approx(1.05 * 400e-12)
    assert (stop - settle) / 400e-12 >= ring.MEASURE_CYCLES + 1
    assert (stop - settle) / 400e-12 < 2 * (ring.MEASURE_CYCLES + 1)
    slow_step, _, _ = ring.run_plan(2e-9, 2e-9)
    assert slow_step == ring.MAX_STEP


@pytest.mark.parametrize("periods", [(400e-12, 250e-12), (0.0, 1e-9), (float("nan"), 1e-9), (-1e-10, 1e-9)])
def test_run_plan_rejects_bad_periods(periods):
    with pytest.raises(ring.RingError):
        ring.run_plan(*periods)


def test_startup_window_opens_late_and_holds_the_cycles():
    step, window, stop = ring.startup_plan(500e-12)
    assert window == ring.STARTUP_WINDOW >= 3e-9
    assert (stop - window) / 500e-12 >= ring.MEASURE_CYCLES + 1
    assert step <= 500e-12 / 50


class WaveSession:
    """Stands in for a Session: each tran of a deck writes a sine of the next frequency in turn, or a
    flat line for a frequency of 0."""

    def __init__(self, folder, frequencies):
        self.folder = folder
        self.frequencies = frequencies
        self.stops = []

    def path(self, name):
        return self.folder / name

    def run(self, name, body, stop_time=None):
        import re as regex

        runs = regex.findall(r"^tran (\S+) (\S+)", body, regex.M)
        files = regex.findall(r"^wrdata (\S+) (.*)$", body, regex.M)
        printed = []
        for (step, stop), (waves, columns), frequency in zip(runs, files, self.frequencies):
            time = np.append(np.arange(0, float(stop), float(step)), float(stop))
            self.stops.append(float(stop))
            value = 0.2 + 0.2 * np.sin(2 * np.pi * frequency * time)
            data = np.column_stack([part for _ in columns.split() for part in (time, value)])
            np.savetxt(self.path(waves), data)
            printed.append(f"stop_reached = {time[-1]}")
        return "\n".join(printed)


def test_probe_measures_both_ends_of_the_window(tmp_path):
    session = WaveSession(tmp_path, [6e9, 4e9])
    fast, slow = ring.probe_periods(session, 0)
    assert fast == pytest.approx(1 / 6e9, rel=1e-3)
    assert slow == pytest.approx(1 / 4e9, rel=1e-3)
    assert session.stops == [ring.PROBE_LENGTH] * 2


def test_probe_doubles_its_run_for_a_slow_ring(tmp_path):
    # 1.2 GHz shows too few edges in the first 1.5 ns probe, so the probe runs again at 3 ns
    session = WaveSession(tmp_path, [2e9, 1.2e9, 2e9, 1.2e9])
    fast, slow = ring.probe_periods(session, 15)
    assert (fast, slow) == (pytest.approx(0.5e-9, rel=1e-3), pytest.approx(1 / 1.2e9, rel=1e-3))
    assert session.stops == [ring.PROBE_LENGTH] * 2 + [2 * ring.PROBE_LENGTH] * 2


def test_probe_step_follows_the_band_up_to_the_cap():
    assert ring.probe_step(0) == pytest.approx(ring.PROBE_STEP)
    assert ring.probe_step(1) == pytest.approx(ring.PROBE_STEP * ring.BAND_RATIO)
    assert ring.probe_step(2) > ring.probe_step(1)
    assert ring.probe_step(15) == ring.MAX_STEP
    assert "tran 3.3" in ring.probe_deck(1, (0.22, 0.38), 1.5e-9, "probe01")
    with pytest.raises(ring.RingError):
        ring.probe_step(16)


def test_probe_of_a_stopped_ring_fails(tmp_path):
    session = WaveSession(tmp_path, [0.0] * 2 * (ring.PROBE_DOUBLINGS + 1))
    with pytest.raises(MeasurementError):
        ring.probe_periods(session, 8)


# duty cycle and supply pushing

def clock(duty, period=250e-12, cycles=6, step=0.5e-12, delay=30e-12):
    time = np.arange(0, cycles * period, step)
    phase = ((time - delay) % period) / period
    return time, np.where(phase < duty, 0.7, 0.0)


def test_duty_cycle_of_known_clocks():
    time, value = clock(0.30)
    assert ring.duty_cycle_pct(time, value, 0.35) == pytest.approx(30.0, abs=0.5)
    time, value = clock(0.55, period=400e-12)
    assert ring.duty_cycle_pct(time, value, 0.35, start=100e-12) == pytest.approx(55.0, abs=0.5)


def test_duty_cycle_of_an_inverted_clock_is_the_complement():
    time, value = clock(0.30)
    assert ring.duty_cycle_pct(time, 0.7 - value, 0.35) == pytest.approx(70.0, abs=0.5)


def test_duty_cycle_needs_whole_cycles():
    time, value = clock(0.5, cycles=1)
    with pytest.raises(MeasurementError):
        ring.duty_cycle_pct(time, value, 0.35)
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasurementError):
        ring.duty_cycle_pct(time, np.zeros(time.size), 0.35)


def test_pushing_keeps_its_sign_in_either_order():
    assert ring.pushing((0.69, 0.71), (3.98e9, 4.02e9)) == pytest.approx(2e9)
    assert ring.pushing((0.71, 0.69), (4.02e9, 3.98e9)) == pytest.approx(2e9)
    assert ring.pushing((0.69, 0.71), (4.02e9, 3.98e9)) == pytest.approx(-2e9)


@pytest.mark.parametrize("supplies, frequencies", [((0.7, 0.7), (4e9, 4.1e9)), ((0.69, 0.71), (4e9,)),
                                                   ((0.69, float("nan")), (4e9, 4.1e9)), ((0.69, 0.71), (0.0, 4e9))])
def test_pushing_rejects_bad_input(supplies, frequencies):
    with pytest.raises(ring.RingError):
        ring.pushing(supplies, frequencies)


def test_band_step_picks_the_largest_in_either_place():
    even = [[5.0e9, 4.6e9], [4.6e9, 4.2e9], [4.2e9, 3.8e9]]
    assert ring.band_step_max_pct(even) == pytest.approx(100 * (4.4 / 4.0 - 1))
    uneven = [[5.0e9, 4.6e9], [4.1e9, 3.7e9], [3.8e9, 3.4e9]]
    assert ring.band_step_max_pct(uneven) == pytest.approx(100 * (4.8 / 3.9 - 1))
    assert ring.band_step_max_pct([[5.0e9, 4.6e9], [4.6e9, 4.2e9], [3.8e9, 3.4e9]]) == pytest.approx(
        100 * (4.4 / 3.6 - 1))
    with pytest.raises(ring.RingError):
        ring.band_step_max_pct(even[::-1])


# lock point

def ladder(vtune, top=8e9, band_ratio=1.1, sign=-1):
    """16 straight bands, 10% apart and 16% over the window: band 6 crosses 4.0 GHz at 0.3342 V."""
    return [[top / band_ratio ** band * (1 + sign * (v - 0.22)) for v in vtune] for band in range(16)]


def test_lock_point_of_the_ring_bench_is_calibration_band_on_the_fitted_curve():
    from benches.ring import lock_point

    found = lock_point(ladder(VTUNE), 250e6)
    slope = -8e9 / 1.1 ** 6
    assert found.band == 6
    assert found.vlock == pytest.approx(1.22 - 4.0e9 / -slope, rel=1e-6)
    assert found.kvco == pytest.approx(slope, rel=1e-6)
    assert found.fit[2] == pytest.approx(4.0e9, rel=1e-9)


def test_lock_point_of_the_ring_bench_fails_on_a_bad_ring():
    from benches.ring import lock_point
    from jonspan.lockpoint import LockPointError

    with pytest.raises(LockPointError):
        lock_point(ladder(VTUNE, top=3e9), 250e6)
    with pytest.raises(LockPointError):
        lock_point(ladder(VTUNE, sign=+1), 250e6)
    garbled = ladder(VTUNE)
    garbled[6][2] = float("nan")
    with pytest.raises(LockPointError):
        lock_point(garbled, 250e6)
    with pytest.raises(LockPointError):
        lock_point([curve[:-1] for curve in ladder(VTUNE)], 250e6)


class CurveSession(WaveSession):
    """A WaveSession whose frequency follows a made-up band curve, read from each deck's band sources
    and vtune."""

    def __init__(self, folder, curve):
        super().__init__(folder, [])
        self.curve = curve
        self.corner = type("Corner", (), {"vdd": 0.7})()
        self.bands = []

    def run(self, name, body, stop_time=None):
        import re as regex

        band = sum(1 << bit for bit in range(4) if f"Vband{bit} band{bit} 0 {{vdd}}" in body)
        self.bands.append(band)
        self.frequencies = [self.curve(band, float(value)) for value in regex.findall(r"alter vtune dc=(\S+)", body)]
        return super().run(name, body, stop_time)


def test_lock_point_on_a_session_runs_only_the_bands_that_calibration_counts(tmp_path):
    from jonspan.lockpoint import RingCurves, design_clamp, find

    def curve(band, vtune):
        return 8e9 / 1.1 ** band * (1 - (vtune - 0.22))

    session = CurveSession(tmp_path, curve)
    found = find(RingCurves(session), 16, 250e6, design_clamp())
    assert found.band == 6
    assert found.vlock == pytest.approx(1.22 - 4.0e9 / (8e9 / 1.1 ** 6), rel=1e-3)
    assert found.kvco == pytest.approx(-8e9 / 1.1 ** 6, rel=1e-3)
    # the search at vmid goes 8, 4, 6, 7 and the bracket stays in band 6
    assert set(session.bands) == {8, 4, 6, 7}


def test_lock_point_on_a_session_fails_when_no_band_reaches(tmp_path):
    from jonspan.lockpoint import LockPointError, RingCurves, design_clamp, find

    session = CurveSession(tmp_path, lambda band, vtune: 1e9 / 1.1 ** band * (1 - (vtune - 0.22)))
    with pytest.raises(LockPointError):
        find(RingCurves(session), 16, 250e6, design_clamp())


def test_cold_start_window_allows_the_tuned_fingers_alone():
    # a cold start runs on the tuned fingers until the fixed fingers' RC settles, so its window is three
    # times as long as a latched start's: 5 ns + 4 cycles * 500 ps * 1.2 * 3 = 12.2 ns
    _, _, latched = ring.startup_plan(500e-12, "latched1")
    _, _, cold = ring.startup_plan(500e-12, "ramp")
    assert cold - ring.STARTUP_WINDOW == pytest.approx(3 * (latched - ring.STARTUP_WINDOW))
    assert cold == pytest.approx(12.2e-9)
