import math

import pytest

import numpy as np

from jonspan import sizing, supply
from jonspan.spice import ROOT
from jonspan.filter import Filter, Loop as Targets, crossover, design

PARTS = design(Targets(icp=40e-6, kvco=6.25e9, n=16, fc=10e6, phase_margin=60, t31=0.4))
LOOP = supply.Loop(parts=PARTS, kpd=40e-6, kvco=-6.25e9, n=16, fref=250e6)


def test_open_loop_figure_of_a_known_tone():
    # 11 GHz/V and 1 mV move the phase by 0.11 rad at 100 MHz, 4.375 ps either way at 4 GHz
    assert supply.jitter_pp(11e9, 1e-3, 100e6, 4e9) == pytest.approx(8.7535e-12, rel=1e-4)
    assert abs(supply.output_phase(11e9, 1e-3, 100e6)) == pytest.approx(0.11, rel=1e-12)
    assert abs(supply.edge_shift(11e9, 1e-3, 100e6, 4e9)) == pytest.approx(4.3768e-12, rel=1e-4)


def test_peak_to_peak_is_twice_the_amplitude():
    shift = abs(supply.edge_shift(11e9, 1e-3, 100e6, 4e9))
    assert supply.jitter_pp(11e9, 1e-3, 100e6, 4e9) == pytest.approx(2 * shift, rel=1e-12)
    assert supply.jitter_pp(11e9, 1e-3, 100e6, 4e9) != pytest.approx(shift, rel=0.5)


def test_figure_scales_with_pushing_and_amplitude_and_falls_with_tone_and_output_frequency():
    base = supply.jitter_pp(11e9, 1e-3, 100e6, 4e9)
    assert supply.jitter_pp(22e9, 1e-3, 100e6, 4e9) == pytest.approx(2 * base, rel=1e-12)
    assert supply.jitter_pp(11e9, 3e-3, 100e6, 4e9) == pytest.approx(3 * base, rel=1e-12)
    assert supply.jitter_pp(11e9, 1e-3, 200e6, 4e9) == pytest.approx(base / 2, rel=1e-12)
    assert supply.jitter_pp(11e9, 1e-3, 100e6, 2e9) == pytest.approx(2 * base, rel=1e-12)


def test_edges_come_late_where_the_supply_has_been_low():
    # vdd + A sin(wt) has been low for the half period before t = 0, so a ring that speeds up with its supply
    # is behind there, and its edges late
    late = supply.edge_shift(11e9, 1e-3, 100e6, 4e9)
    assert late.real > 0 and abs(late.imag) < 1e-9 * abs(late)
    early = supply.edge_shift(-11e9, 1e-3, 100e6, 4e9)
    assert early == pytest.approx(-late)
    assert supply.output_phase(11e9, 1e-3, 100e6).real < 0


@pytest.mark.parametrize("tone", [100e6, 1e9])
def test_closed_and_open_agree_far_above_the_bandwidth(tone):
    closed = supply.jitter_pp(11e9, 1e-3, tone, 4e9, LOOP)
    open_ = supply.jitter_pp(11e9, 1e-3, tone, 4e9)
    assert closed == pytest.approx(open_, rel=0.02)


def test_loop_takes_out_a_slow_tone_by_its_gain():
    closed = supply.jitter_pp(11e9, 1e-3, 100e3, 4e9, LOOP)
    open_ = supply.jitter_pp(11e9, 1e-3, 100e3, 4e9)
    gain = abs(LOOP.gain(100e3))
    assert gain > 100
    assert closed / open_ == pytest.approx(1 / gain, rel=0.02)


def test_error_transfer_by_hand_on_a_second_order_filter():
    parts = Filter(c1=1e-12, c2=20e-12, r2=5e3)
    loop = supply.Loop(parts=parts, kpd=50e-6, kvco=5e9, n=16, fref=250e6)
    f = 20e6
    s = 2j * math.pi * f
    z = 1 / (s * parts.c1 + 1 / (parts.r2 + 1 / (s * parts.c2)))
    gain = 50e-6 * 5e9 * z / (16 * s) * complex(math.cos(2 * math.pi * f * 2e-9), -math.sin(2 * math.pi * f * 2e-9))
    assert loop.gain(f) == pytest.approx(gain, rel=1e-12)
    assert supply.output_phase(10e9, 1e-3, f, loop) == pytest.approx(
        supply.output_phase(10e9, 1e-3, f) / (1 + gain), rel=1e-12)


def test_loop_gain_crosses_one_where_crossover_says():
    fc, _ = crossover(PARTS, 40e-6, 6.25e9, 16, delay=2e-9)
    assert abs(LOOP.gain(fc)) == pytest.approx(1.0, rel=1e-6)


def test_the_kvco_sign_does_not_change_the_loop():
    flipped = supply.Loop(parts=PARTS, kpd=40e-6, kvco=6.25e9, n=16, fref=250e6)
    assert flipped.gain(5e6) == pytest.approx(LOOP.gain(5e6), rel=1e-12)


def test_table_holds_both_figures_at_each_tone():
    table = supply.jitter_table(11e9, 1e-3, (1e6, 1e9), 4e9, LOOP)
    assert set(table) == {1e6, 1e9}
    assert table[1e9][1] == pytest.approx(0.87535e-12, rel=1e-4)
    assert table[1e6][0] < 0.1 * table[1e6][1]
    with pytest.raises(supply.SupplyError):
        supply.jitter_table(11e9, 1e-3, (), 4e9, LOOP)


@pytest.mark.parametrize("arguments", [
    (11e9, 0.0, 100e6, 4e9), (11e9, -1e-3, 100e6, 4e9), (11e9, 1e-3, 0.0, 4e9), (11e9, 1e-3, 100e6, 0.0),
    (float("nan"), 1e-3, 100e6, 4e9), (11e9, float("inf"), 100e6, 4e9), ("11e9", 1e-3, 100e6, 4e9),
    (11e9, True, 100e6, 4e9), (11e9, 1e-3, None, 4e9)])
def test_bad_inputs_raise(arguments):
    with pytest.raises(supply.SupplyError):
        supply.jitter_pp(*arguments)


@pytest.mark.parametrize("change", [dict(kpd=0.0), dict(kpd=-1e-6), dict(kvco=0.0), dict(n=0), dict(fref=-1.0),
                                    dict(kvco=float("nan")), dict(parts=None)])
def test_bad_loops_raise(change):
    with pytest.raises(supply.SupplyError):
        supply.Loop(**dict(dict(parts=PARTS, kpd=40e-6, kvco=-6.25e9, n=16, fref=250e6), **change))


def test_a_loop_of_the_wrong_kind_raises():
    with pytest.raises(supply.SupplyError):
        supply.jitter_pp(11e9, 1e-3, 100e6, 4e9, loop=PARTS)


def test_the_worst_tone_lies_near_the_bandwidth_and_beats_a_dense_sweep():
    fc, _ = crossover(PARTS, 40e-6, 6.25e9, 16, delay=2e-9)
    tone, worst = supply.worst_tone(11e9, 1e-3, 4e9, LOOP)
    dense = max(supply.jitter_pp(11e9, 1e-3, 1e6 * 1000 ** (k / 3000), 4e9, LOOP) for k in range(3001))
    assert worst >= dense * (1 - 1e-9)
    assert worst == pytest.approx(supply.jitter_pp(11e9, 1e-3, tone, 4e9, LOOP), rel=1e-12)
    # the open-loop figure falls as 1/fm and the error transfer rises to about one at fc, so the peak lies
    # a little below the bandwidth
    assert fc / 4 < tone < fc
    for other in (1e6, 10e6, 100e6, 1e9):
        assert supply.jitter_pp(11e9, 1e-3, other, 4e9, LOOP) <= worst


def test_the_worst_tone_needs_a_loop_and_a_range():
    with pytest.raises(supply.SupplyError):
        supply.worst_tone(11e9, 1e-3, 4e9, None)
    with pytest.raises(supply.SupplyError):
        supply.worst_tone(11e9, 1e-3, 4e9, LOOP, low=1e9, high=1e6)


# Pushing from a stepped run against its twin

def twin_edges(pushing, delay, amplitude=10e-3, start=2e-9, edge=1e-9, stop=11e-9, f0=4e9, buffer=25e-12):
    """Ring and lane edges of a ring at f0 whose frequency moves by pushing * the supply, a ramp of amplitude
    from start over edge, and whose buffers add delay * the supply to their own delay."""
    time = np.linspace(0, stop, 200001)
    supply_wave = amplitude * np.clip((time - start) / edge, 0, 1)
    phase = np.cumsum(f0 + pushing * supply_wave) * (time[1] - time[0])
    ring = np.interp(np.arange(1, int(phase[-1])), phase, time)
    lane = ring + buffer + delay * np.interp(ring, time, supply_wave)
    return ring, lane


def test_step_figures_read_a_known_pushing_and_delay():
    # 0.4 GHz/V over 10 mV is 4 MHz, 0.1% of 4 GHz; the buffers speed up by 25 ps/V, 0.25 ps for 10 mV
    stepped, flat = twin_edges(0.4e9, -25e-12), twin_edges(0.0, 0.0)
    pushing, delay, frequency = supply.step_figures(stepped, flat, 2e-9, 1e-9, 10e-3, 3e-9)
    assert pushing == pytest.approx(0.4e9, rel=0.02)
    assert delay == pytest.approx(-25e-12, rel=0.02)
    assert frequency == pytest.approx(4e9, rel=1e-4)


def test_step_figures_keep_the_signs():
    stepped, flat = twin_edges(-0.4e9, 25e-12), twin_edges(0.0, 0.0)
    pushing, delay, _ = supply.step_figures(stepped, flat, 2e-9, 1e-9, 10e-3, 3e-9)
    assert pushing == pytest.approx(-0.4e9, rel=0.02)
    assert delay == pytest.approx(25e-12, rel=0.02)


def test_step_figures_refuse_a_missed_edge_or_garbled_times():
    stepped, flat = twin_edges(0.4e9, 0.0), twin_edges(0.0, 0.0)
    ring, lane = stepped
    with pytest.raises(supply.SupplyError):
        supply.step_figures((np.delete(ring, 20), lane), flat, 2e-9, 1e-9, 10e-3, 3e-9)
    with pytest.raises(supply.SupplyError):
        supply.step_figures((np.where(ring > 5e-9, np.nan, ring), lane), flat, 2e-9, 1e-9, 10e-3, 3e-9)
    with pytest.raises(supply.SupplyError):
        supply.step_figures(stepped, flat, 2e-9, 1e-9, 0.0, 3e-9)
    with pytest.raises(supply.SupplyError):
        supply.step_figures((ring[ring < 3e-9], lane), flat, 2e-9, 1e-9, 10e-3, 3e-9)


# The sampled loop's step

def sized_loop():
    parts = sizing.filter_from_netlist((ROOT / "circuits" / "loop_filter.sp").read_text(), 1.0, 1.0, 14e-15)
    return supply.Loop(parts=parts, kpd=39e-6, kvco=-6.7e9, n=16, fref=250e6)


def test_a_supply_step_pulls_the_edges_early_and_the_loop_brings_them_back():
    times, shifts = supply.step_response(1e9, 10e-3, 1e-9, 4e9, sized_loop())
    # open loop the edges lead by 1e9 * 10e-3 / 4e9 = 2.5 ps every ns once the 1 ns edge is over, so by
    # 1.25 ps over the edge and 6.25 ps at 3 ns, where the loop has had two small corrections
    early = (times > 2e-9) & (times < 3e-9)
    assert np.all(np.diff(shifts[early]) < 0)
    assert shifts[np.searchsorted(times, 3e-9)] == pytest.approx(-6.25e-12, rel=0.1)
    assert abs(shifts[-1]) < 0.02 * np.max(np.abs(shifts))


def test_the_step_excursion_scales_with_pushing_and_sign():
    loop = sized_loop()
    high, when = supply.step_excursion(1e9, 10e-3, 1e-9, 4e9, loop)
    low, _ = supply.step_excursion(-0.5e9, 10e-3, 1e-9, 4e9, loop)
    assert low == pytest.approx(high / 2, rel=1e-6)
    assert 10e-9 < when < 100e-9
    with pytest.raises(supply.SupplyError):
        supply.step_excursion(1e9, 10e-3, 0.0, 4e9, loop)
    with pytest.raises(supply.SupplyError):
        supply.step_excursion(1e9, 10e-3, 1e-9, 4e9, None)
