import os
import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches.loop import (GAIN_STEP, N, RingBlock, fitted_block, process_seconds, rise_time,
                          ring_gain, settling_deck)
from jonspan.measure import MeasurementError
from jonspan.spice import SimulationError

VDD = 0.7
FREF = 250e6
F0 = N * FREF
KVCO = -5.6e9


def periods(gain=KVCO, step=GAIN_STEP, drift=0.0):
    """Ring periods before, while and after the hold stands step volts away, with a drift of drift Hz a reading."""
    return 1 / F0, 1 / (F0 + drift + gain * step), 1 / (F0 + 2 * drift)


def test_ring_gain_of_a_known_slope():
    assert ring_gain(GAIN_STEP, *periods()) == pytest.approx(KVCO, rel=1e-9)
    assert ring_gain(-GAIN_STEP, *periods(step=-GAIN_STEP)) == pytest.approx(KVCO, rel=1e-9)
    # a slope twice as steep, or of the other sign, reads so
    assert ring_gain(GAIN_STEP, *periods(gain=2 * KVCO)) == pytest.approx(2 * KVCO, rel=1e-9)
    assert ring_gain(GAIN_STEP, *periods(gain=-KVCO)) == pytest.approx(-KVCO, rel=1e-9)


def test_ring_gain_takes_out_a_straight_drift():
    # 0.2 MHz a reading is 1e-4 over the three, 2% of the 4 mV step's move
    assert ring_gain(GAIN_STEP, *periods(drift=0.2e6)) == pytest.approx(KVCO, rel=1e-9)
    # from the reading before alone, the drift would have taken 0.9% off the gain
    before, stepped, _ = periods(drift=0.2e6)
    assert (1 / stepped - 1 / before) / GAIN_STEP == pytest.approx(KVCO + 0.2e6 / GAIN_STEP, rel=1e-9)


def test_ring_gain_refuses_a_drift_or_a_garbled_reading():
    with pytest.raises(MeasurementError):
        ring_gain(GAIN_STEP, *periods(drift=2e6))
    before, stepped, after = periods()
    # the stepped reading in the place of the one after
    with pytest.raises(MeasurementError):
        ring_gain(GAIN_STEP, before, after, stepped)
    for bad in ((0.0, before, stepped, after), (GAIN_STEP, np.nan, stepped, after),
                (GAIN_STEP, before, -stepped, after), (GAIN_STEP, before, stepped, 0.0)):
        with pytest.raises(MeasurementError):
            ring_gain(*bad)


def lock_point(kvco=-5.38e9, vlock=0.3014):
    return SimpleNamespace(fref=FREF, kvco=kvco, vlock=vlock, fit=(2.5e8, kvco, F0), header=12e-15,
                           clamp=(0.22, 0.30, 0.38))


def test_fitted_block_at_the_whole_ips_lock_point():
    point = lock_point()
    block = fitted_block(point, 0.3011, 5e-5, KVCO)
    assert block.k1 == KVCO
    assert block.k2 == 2.5e8
    assert block.ctune == 12e-15
    # fb's period 5e-5 long wants a faster ring, a lower vtune with the header's negative slope
    assert block.v0 == pytest.approx(0.3011 - 5e-5 * F0 / 5.6e9, rel=1e-12)
    assert fitted_block(point, 0.3011, -5e-5, KVCO).v0 > 0.3011
    assert fitted_block(point, 0.3011, 0.0, KVCO).v0 == 0.3011


def test_fitted_block_refuses_a_gain_or_lock_point_out_of_reason():
    point = lock_point()
    for gain in (-KVCO, 2.5 * KVCO, 0.4 * KVCO, np.nan):
        with pytest.raises(MeasurementError):
            fitted_block(point, 0.3011, 5e-5, gain)
    with pytest.raises(MeasurementError):
        fitted_block(point, 0.40, 0.0, KVCO)
    with pytest.raises(MeasurementError):
        fitted_block(point, np.nan, 0.0, KVCO)


def test_settling_deck_holds_the_block():
    point = lock_point()
    block = RingBlock(2.5e8, -5.62e9, 0.30123, 12e-15)
    body, _, _ = settling_deck(point, block, 12, 10e-12, "settling", "")
    ring = re.search(r"^Xring .*\n\+.*$", body, re.M).group(0)
    values = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", ring))
    assert float(values["k1"]) == pytest.approx(-5.62e9, rel=1e-8)
    assert float(values["v0"]) == pytest.approx(0.30123, abs=1e-7)
    assert float(values["f0"]) == pytest.approx(F0, rel=1e-8)
    assert float(values["ctune"]) == pytest.approx(12e-15, rel=1e-3)
    # the run starts at the block's own lock point, not the ring bench's
    assert ".ic v(vcp)=0.3012300 v(vtune)=0.3012300 v(xfilter.mid)=0.3012300" in body


def edges(time, rises, rise):
    """A clock of linear rising edges 0 to VDD over rise seconds."""
    points_t, points_v = [0.0], [0.0]
    for start in rises:
        points_t += [start, start + rise, start + 1e-9, start + 1e-9 + rise]
        points_v += [0.0, VDD, VDD, 0.0]
    return np.interp(time, points_t, points_v)


def test_rise_time_of_known_edges():
    time = np.arange(0, 12e-9, 0.1e-12)
    clock = edges(time, [1e-9, 5e-9, 9e-9], 10e-12)
    assert rise_time(time, clock, VDD, 0.0) == pytest.approx(6e-12, rel=1e-3)
    assert rise_time(time, edges(time, [1e-9, 5e-9, 9e-9], 20e-12), VDD, 0.0) == pytest.approx(12e-12, rel=1e-3)
    with pytest.raises(MeasurementError):
        rise_time(time, clock, VDD, 10e-9)
    with pytest.raises(MeasurementError):
        rise_time(time, np.r_[clock[:-1], np.nan], VDD, 0.0)


def test_process_seconds():
    assert 0 <= process_seconds(os.getpid()) < 1e6
    with pytest.raises(SimulationError):
        process_seconds(2 ** 22 + 12345)
