import pytest

from jonspan.calibration import CalibrationError, choose_band, count, local_kvco, trim_code

FREF = 250e6


def ladder(step=0.10, top=7.0e9, fine=0.16):
    """Band b at vtune v: geometric bands, linear fine tuning falling with v over 0.15 to 0.35 V."""
    def frequency(band, vtune):
        centre = top / (1 + step) ** band
        return centre * (1 + fine / 2 - fine * (vtune - 0.15) / 0.20)
    return frequency


def test_count_at_lock():
    assert count(4.0e9, 256, FREF) == 1024
    assert count(2.5e9, 128, FREF) == 320
    assert count(4.0e9 * 0.9999, 256, FREF) == 1023
    with pytest.raises(CalibrationError):
        count(-1.0, 256, FREF)


def test_band_brackets_the_target():
    frequency = ladder()
    for n in range(10, 17):
        choice = choose_band(frequency, n, FREF, 0.15, 0.25, 0.35)
        assert not choice.failed
        target = n * FREF
        assert frequency(choice.band, 0.35) * 1.01 <= target <= frequency(choice.band, 0.15) * 0.99


def test_faster_ring_picks_a_slower_band():
    slow = choose_band(ladder(top=6.0e9), 16, FREF, 0.15, 0.25, 0.35).band
    fast = choose_band(ladder(top=8.0e9), 16, FREF, 0.15, 0.25, 0.35).band
    assert fast > slow


def test_unreachable_reference_fails():
    frequency = ladder(top=3.0e9)
    assert choose_band(frequency, 16, FREF, 0.15, 0.25, 0.35).failed
    assert choose_band(ladder(top=30e9), 10, FREF, 0.15, 0.25, 0.35).failed


def test_kvco_from_parabola_and_its_sign():
    # 4.0 GHz at 0.25 V, falling 3 GHz/V, counts over 256 cycles
    voltages = [0.15, 0.25, 0.35]
    counts = [count(4.0e9 + 0.3e9, 256, FREF), count(4.0e9, 256, FREF), count(4.0e9 - 0.3e9, 256, FREF)]
    kvco, crossing = local_kvco(voltages, counts, 16, FREF)
    assert kvco == pytest.approx(-3.0e9, rel=0.01)
    assert crossing == pytest.approx(0.25, abs=0.002)
    rising = [counts[2], counts[1], counts[0]]
    kvco, _ = local_kvco(voltages, rising, 16, FREF)
    assert kvco == pytest.approx(3.0e9, rel=0.01)


def test_kvco_of_a_curved_tuning():
    def f(v):
        return 4.0e9 - 3.0e9 * (v - 0.25) - 4.0e9 * (v - 0.25) ** 2
    voltages = [0.15, 0.25, 0.35]
    counts = [f(v) * 256 / FREF / 4 for v in voltages]
    kvco, crossing = local_kvco(voltages, counts, 16, FREF)
    assert crossing == pytest.approx(0.25, abs=1e-9)
    assert kvco == pytest.approx(-3.0e9, rel=1e-6)


def test_kvco_rejects_bad_counts():
    with pytest.raises(CalibrationError):
        local_kvco([0.15, 0.25], [1100, 1024], 16, FREF)
    with pytest.raises(CalibrationError):
        local_kvco([0.15, 0.15, 0.35], [1100, 1024, 950], 16, FREF)
    with pytest.raises(CalibrationError):
        local_kvco([0.15, 0.25, 0.35], [2000, 1900, 1800], 16, FREF)


def test_trim_picks_nearest_product():
    currents = [30e-6 * 1.03 ** code for code in range(16)]
    target = 40e-6 * 3.0e9 / 16
    code, error = trim_code(currents, -3.0e9, 16, target)
    assert currents[code] == pytest.approx(40e-6, rel=0.02)
    assert error < 0.02
    weaker, _ = trim_code(currents, -2.0e9, 16, target)
    assert weaker > code
    with pytest.raises(CalibrationError):
        trim_code(currents[:4], -3e9, 16, target)
    with pytest.raises(CalibrationError):
        trim_code(currents, -3e9, 16, -1.0)
