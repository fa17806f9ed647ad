import math

import numpy as np
import pytest

from jonspan import calibration, design
from jonspan.calibration import (CalibrationError, calibrate, divide, exact_count, kvco_estimate, local_kvco,
                                 trim_code, trim_from_counts)

FREF = 250e6
CLAMP = (0.22, 0.30, 0.38)


def ladder(step=0.10, top=7.0e9, fine=0.20):
    """Band b at vtune v: geometric bands, linear fine tuning falling with v across 0.22 to 0.38 V."""
    def frequency(band, vtune):
        centre = top / (1 + step) ** band
        return centre * (1 + fine / 2 - fine * (vtune - 0.22) / 0.16)
    return frequency


def count(frequency, window, fref):
    return math.floor(exact_count(frequency, window, fref))


def one_bracket_cycles():
    return (calibration.RESET_CYCLES + 4 * (calibration.SEARCH_SETTLE_CYCLES + calibration.SEARCH_WINDOW)
            + calibration.STEP_CYCLES + 2 * (calibration.CLAMP_SETTLE_CYCLES + calibration.SYNC_LATENCY + 256)
            + calibration.DECIDE_CYCLES)


def test_count_at_lock():
    assert count(4.0e9, 256, FREF) == 1024
    assert count(2.5e9, 128, FREF) == 320
    assert count(4.0e9 * 0.9999, 256, FREF) == 1023
    with pytest.raises(CalibrationError):
        count(-1.0, 256, FREF)
    with pytest.raises(CalibrationError):
        count(4.0e9, 256, 0.0)


def test_band_brackets_the_target():
    frequency = ladder()
    for n in range(10, 17):
        result = calibrate(frequency, n, FREF, CLAMP)
        assert not result.failed
        target = n * FREF
        assert frequency(result.band, 0.38) * 1.01 <= target <= frequency(result.band, 0.22) * 0.99


def test_sequence_of_counts_and_cycles():
    result = calibrate(ladder(), 16, FREF, CLAMP)
    steps = [(step, clamp, window) for step, _, clamp, window, _ in result.counts]
    assert steps[:4] == [("search", "vmid", 128)] * 4
    assert [band for _, band, _, _, _ in result.counts[:1]] == [8]
    assert steps[4:] == [("bracket", "vlo", 256), ("bracket", "vhi", 256)]
    assert result.cycles == one_bracket_cycles() + calibration.trim_cycles()
    # 1 + 4 (11 + 128) + 1 + 2 (65 + 3 + 256) + 1, and 118 trim cycles with 14-bit ratios
    assert result.cycles == 1325


def test_search_is_msb_first_and_keeps_fast_bits():
    # 4.0 GHz lies between bands 5 and 6 at vmid of this ladder
    frequency = ladder()
    result = calibrate(frequency, 16, FREF, CLAMP)
    trials = [band for _, band, _, _, _ in result.counts[:4]]
    assert trials == [8, 4, 6, 5]
    assert frequency(5, 0.30) > 4.0e9 > frequency(6, 0.30)


def test_faster_ring_picks_a_slower_band():
    slow = calibrate(ladder(top=6.0e9), 16, FREF, CLAMP).band
    fast = calibrate(ladder(top=8.0e9), 16, FREF, CLAMP).band
    assert fast > slow


def test_unreachable_reference_fails_at_both_ends():
    low = calibrate(ladder(top=3.0e9), 16, FREF, CLAMP)
    assert low.failed and low.band == 0 and low.trim == design.RESET_TRIM
    high = calibrate(ladder(top=30e9), 10, FREF, CLAMP)
    assert high.failed and high.band == 15


def test_vmid_step_saves_a_bracket(monkeypatch):
    # Narrow fine range: the search's band often reaches the target only after one step. The logic is
    # told this ring's own half range, 6.5% less the 1% margin, in place of the fitted one.
    frequency = ladder(fine=0.13)
    monkeypatch.setattr(calibration, "HALF_DOWN_FX", int((0.065 - 0.01) * 2 ** 12))

    def brackets():
        results = [calibrate(frequency, n, FREF, CLAMP) for n in range(10, 17)]
        assert not any(result.failed for result in results)
        return [(len(result.counts) - 4) // 2 for result in results]
    assert brackets() == [1] * 7
    # A reach down that no band has, so the band never steps before the bracket
    monkeypatch.setattr(calibration, "HALF_DOWN_FX", calibration.ONE - 1)
    assert max(brackets()) == 2


def test_band_moves_when_the_vmid_step_is_not_enough():
    # A gap-free ladder where the guaranteed range overstates the reach, so the bracket moves the band
    frequency = ladder(step=0.10, fine=0.22)
    moved = [calibrate(frequency, n, FREF, CLAMP) for n in range(10, 17)]
    assert all(not result.failed for result in moved)
    cycles = {len(result.counts): result.cycles for result in moved}
    for length, cycles_taken in cycles.items():
        brackets = (length - 4) // 2
        assert cycles_taken == one_bracket_cycles() + (brackets - 1) * (
            2 * (calibration.CLAMP_SETTLE_CYCLES + calibration.SYNC_LATENCY + 256) + 1) + calibration.trim_cycles()


def test_rounding_is_called_for_every_count():
    seen = []

    def ceiling(index, exact):
        seen.append(index)
        return math.ceil(exact)
    up = calibrate(ladder(), 13, FREF, CLAMP, rounding=ceiling)
    down = calibrate(ladder(), 13, FREF, CLAMP)
    assert seen == list(range(len(up.counts)))
    assert [c[4] for c in up.counts] == [c[4] + 1 for c in down.counts]


def test_divider_as_the_rtl():
    assert divide(10, 3) == 3
    assert divide(4096 * 100, 200) == 2048
    assert divide(3 * 8192 - 1, 3) == 8191
    assert divide(3 * 8192, 3) == 8191
    assert divide(3 * 8192, 3, bits=14) == 8192
    assert divide(5, 0) == (1 << calibration.PART_BITS) - 1
    with pytest.raises(CalibrationError):
        divide(-1, 3)


def test_limits_hold_the_plain_inequalities():
    counts = np.arange(1 << 15)
    for n in range(32):
        target = 128 * n
        low, high = calibration.bracket_limits(n)
        assert np.array_equal(counts < low, 100 * target > 99 * counts)
        assert np.array_equal(counts > high, 100 * target < 101 * counts)
        search = 32 * n
        one = calibration.ONE
        assert np.array_equal(counts[:1 << 14] > calibration.step_threshold(n),
                              search * one < counts[:1 << 14] * (one - calibration.HALF_DOWN_FX))
    assert calibration.bracket_limits(16) == (2069, 2027)


def test_curvature_fixed_point(monkeypatch):
    one = calibration.ONE
    monkeypatch.setattr(calibration, "CURVATURE_FX", (one, 0, 0, 0, 0, 0))
    assert calibration.curvature_fx(1234, 987) == one
    # 1 + 0.5 p - 0.25 r at p = 0.5, r = 0.25
    monkeypatch.setattr(calibration, "CURVATURE_FX", (one, one // 2, 0, -one // 4, 0, 0))
    assert calibration.curvature_fx(one // 2, one // 4) == one + one // 4 - one // 16
    # The r term's shift floors a negative value (-1/4096 becomes -1, not 0)
    monkeypatch.setattr(calibration, "CURVATURE_FX", (one, 0, 0, 0, -1, 0))
    assert calibration.curvature_fx(1, one) == one - 1
    monkeypatch.setattr(calibration, "CURVATURE_FX", (-one, 0, 0, 0, 0, 0))
    assert calibration.curvature_fx(0, 0) == 0
    monkeypatch.setattr(calibration, "CURVATURE_FX", (8 * one, 0, 0, 0, 0, 0))
    assert calibration.curvature_fx(0, 0) == calibration.CORRECTION_MAX


def test_trim_follows_the_design_ratios(monkeypatch):
    one = calibration.ONE
    monkeypatch.setattr(calibration, "CURVATURE_FX", (one, 0, 0, 0, 0, 0))
    n = 16
    target = 128 * n
    # The chord that needs exactly code 8's ratio, then ones needing codes 0 and 15
    chord = calibration.SLOPE_TARGET_FX * n / (one * one)
    ratios = design.TRIM_RATIOS
    for code in (8, 0, 15, 3):
        wanted = chord / ratios[code]
        c_lo = target + round(wanted / 2)
        c_hi = c_lo - round(wanted)
        assert trim_from_counts(c_lo, c_hi, n) == code
    # A weaker ring needs more current
    assert trim_from_counts(target + 100, target - 100, n) > trim_from_counts(target + 300, target - 300, n)
    with pytest.raises(CalibrationError):
        trim_from_counts(target - 10, target - 300, n)
    with pytest.raises(CalibrationError):
        trim_from_counts(target + 10, target + 300, n)


def test_trim_tie_goes_to_the_lower_code(monkeypatch):
    # k = 1, so the slope is 4096 D; the goal is set exactly halfway between the ratios of codes 5 and 6
    one = calibration.ONE
    monkeypatch.setattr(calibration, "CURVATURE_FX", (one, 0, 0, 0, 0, 0))
    ratios = calibration.trim_ratios_fx()
    slope = 400 * one
    halfway = (ratios[5] + ratios[6]) * slope // 32
    monkeypatch.setattr(calibration, "SLOPE_TARGET_FX", halfway)
    assert calibration.trim_from_slope(slope, 16) == 5
    monkeypatch.setattr(calibration, "SLOPE_TARGET_FX", halfway + 1)
    assert calibration.trim_from_slope(slope, 16) == 6
    assert trim_from_counts(2048 + 200, 2048 - 200, 16) == 6


def test_trim_is_the_nearest_ratio():
    # Against |ratio * slope - goal| over every code, the first minimum winning, in both orders of size
    generator = np.random.default_rng(3)
    ratios = calibration.trim_ratios_fx()
    for slope in generator.integers(1, 1 << 29, 2000):
        for n in (10, 13, 16):
            goal = calibration.SLOPE_TARGET_FX * n
            errors = [abs(ratio * int(slope) - goal) for ratio in ratios]
            assert calibration.trim_from_slope(int(slope), n) == errors.index(min(errors))
    assert calibration.trim_from_slope(0, 16) == 15


def test_rising_ratios_are_required(monkeypatch):
    monkeypatch.setattr(design, "TRIM_RATIOS", (1.0,) * 16)
    with pytest.raises(CalibrationError):
        calibration.trim_ratios_fx()
    monkeypatch.setattr(design, "TRIM_RATIOS", tuple(1.075 ** (code - 3) for code in range(16))[::-1])
    with pytest.raises(CalibrationError):
        calibration.trim_boundaries_fx()


def test_trim_cycles_follow_the_ratio_width(monkeypatch):
    # Two 14-step divisions, three 13-bit passes, slope and goal over the low word, its division, 4 probes
    assert calibration.ratio_width() == 14  # 2.38 at 2^-12
    assert calibration.trim_cycles() == 28 + 39 + 15 + 15 + 16 + 4 + 1
    monkeypatch.setattr(design, "TRIM_RATIOS", tuple(1.0645 ** (code - 8) for code in range(16)))
    assert calibration.ratio_width() == 13  # 1.60 at 2^-12
    assert calibration.trim_cycles() == 28 + 39 + 14 + 14 + 15 + 4 + 1


def test_kvco_estimate_of_a_line(monkeypatch):
    one = calibration.ONE
    monkeypatch.setattr(calibration, "CURVATURE_FX", (one, 0, 0, 0, 0, 0))
    # 4.0 GHz at 0.30 V falling 3 GHz/V; doubled 256-cycle counts are 128 f / fref
    c_lo = count(4.0e9 + 0.24e9, 512, FREF)
    c_hi = count(4.0e9 - 0.24e9, 512, FREF)
    assert kvco_estimate(c_lo, c_hi, 16, FREF, CLAMP) == pytest.approx(3.0e9, rel=0.005)
    assert kvco_estimate(c_lo, c_hi, 16, FREF, (0.20, 0.30, 0.40)) == pytest.approx(2.4e9, rel=0.005)
    monkeypatch.setattr(calibration, "CURVATURE_FX", (one + one // 10, 0, 0, 0, 0, 0))
    assert kvco_estimate(c_lo, c_hi, 16, FREF, CLAMP) == pytest.approx(3.3e9, rel=0.005)


def test_slope_target_matches_the_sized_loop():
    # ratio 1 and k = 1: D counts over the clamp span give |KVCO| = D fref / (128 span)
    chord = calibration.SLOPE_TARGET_FX / calibration.ONE ** 2 * 16
    kvco = chord * FREF / (128 * calibration.clamp_span())
    assert kvco == pytest.approx(calibration.reference_kvco(), rel=1e-6)
    assert calibration.reference_kvco() > 1e9


def test_kvco_from_parabola_and_its_sign():
    # 4.0 GHz at 0.25 V, falling 3 GHz/V, counts over 256 cycles
    voltages = [0.15, 0.25, 0.35]
    counts = [count(4.0e9 + 0.3e9, 256, FREF), count(4.0e9, 256, FREF), count(4.0e9 - 0.3e9, 256, FREF)]
    kvco, crossing = local_kvco(voltages, counts, 16, FREF)
    assert kvco == pytest.approx(-3.0e9, rel=0.01)
    assert crossing == pytest.approx(0.25, abs=0.002)
    with pytest.raises(CalibrationError):
        local_kvco([0.15, 0.25], [1100, 1024], 16, FREF)


def test_trim_picks_nearest_product():
    currents = [30e-6 * 1.03 ** code for code in range(16)]
    target = 40e-6 * 3.0e9 / 16
    code, error = trim_code(currents, -3.0e9, 16, target)
    assert currents[code] == pytest.approx(40e-6, rel=0.02)
    with pytest.raises(CalibrationError):
        trim_code(currents[:4], -3e9, 16, target)
