import math

import numpy as np
import pytest

from jonspan import jitter
from jonspan.filter import Filter

PERIOD = 250e-12
PARTS = Filter(c1=0.44e-12, c2=13.2e-12, r2=4.53e3, c3=0.097e-12, r3=19.8e3)


# kicks read from edges

def synthetic_run(kicks, shifts, cycles=40, settle_wobble=0.0):
    reference = np.arange(cycles) * PERIOD + 3e-12
    kicked = reference.copy()
    for kick, shift in zip(kicks, shifts):
        after = reference > kick
        kicked[after] += shift
        # an edge just after the kick carries a transient that the settling window must drop
        first = np.argmax(after)
        kicked[first] += settle_wobble
    return kicked, reference


def test_kick_shifts_of_known_steps_both_signs():
    kicks = np.array([5.3, 10.6, 15.1, 20.9]) * PERIOD
    shifts = np.array([0.4e-12, -0.25e-12, 0.1e-12, -0.6e-12])
    kicked, reference = synthetic_run(kicks, shifts, settle_wobble=0.3e-12)
    edges, delays = jitter.edge_delays(kicked, reference, PERIOD)
    found, residual = jitter.kick_shifts(edges, delays, kicks, 1.5 * PERIOD)
    assert found == pytest.approx(shifts, abs=1e-18)
    assert residual < 1e-18


def test_kick_shifts_need_the_settling_window():
    kicks = np.array([5.3, 10.6]) * PERIOD
    kicked, reference = synthetic_run(kicks, [0.4e-12, -0.2e-12], settle_wobble=0.3e-12)
    edges, delays = jitter.edge_delays(kicked, reference, PERIOD)
    loose, _ = jitter.kick_shifts(edges, delays, kicks, 0.0)
    assert abs(loose[0] - 0.4e-12) > 0.02e-12


def test_kick_shifts_reject_kicks_without_edges_between():
    kicks = np.array([5.3, 5.5]) * PERIOD
    kicked, reference = synthetic_run(kicks, [0.4e-12, 0.2e-12])
    edges, delays = jitter.edge_delays(kicked, reference, PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(edges, delays, kicks, 0.1 * PERIOD)


def test_kick_shifts_reject_a_kick_before_every_edge():
    kicks = np.array([-1.0, 10.0]) * PERIOD
    kicked, reference = synthetic_run(kicks, [0.1e-12, 0.1e-12])
    edges, delays = jitter.edge_delays(kicked, reference, PERIOD)
    with pytest.raises(jitter.JitterError):
        jitter.kick_shifts(edges, delays, kicks, 0.1 * PERIOD)


@pytest.mark.parametrize("bad", ["nan", "short", "far"])
def test_edge_delays_reject_garbled_edges(bad):
    reference = np.arange(20) * PERIOD
    kicked = reference.copy()
    if bad == "nan":
        kicked[4] = np.nan
    elif bad == "short":
        kicked = kicked[:1]
    else:
        kicked = kicked + 0.4 * PERIOD
    with pytest.raises(jitter.JitterError):
        jitter.edge_delays(kicked, reference, PERIOD)


def test_kick_phase_in_the_cycle():
    edges = np.arange(10) * PERIOD + 1e-12
    assert jitter.kick_phases([3.25 * PERIOD + 1e-12, 5.9 * PERIOD + 1e-12], edges) == pytest.approx([0.25, 0.9])
    with pytest.raises(jitter.JitterError):
        jitter.kick_phases([20 * PERIOD], edges)


def test_earlier_edges_are_a_phase_advance():
    # an edge 1/(2 pi) of a percent of the period early is 0.01 rad of advance
    shift = -0.01 * PERIOD / (2 * math.pi)
    assert jitter.sensitivity([shift, -shift], PERIOD, 1e-16) == pytest.approx([1e14, -1e14])


# sensitivity series

def test_sine_isf_gives_its_mean_and_rms():
    phases = np.arange(24) / 24
    values = 0.2 + 1.0 * np.cos(2 * math.pi * phases) - 0.5 * np.sin(4 * math.pi * phases)
    series = jitter.fit_periodic(phases, values, 3)
    assert series.mean == pytest.approx(0.2)
    assert series.rms == pytest.approx(math.sqrt(0.04 + 0.5 + 0.125))
    assert series(np.array([0.125])) == pytest.approx([0.2 + math.sqrt(0.5) - 0.5])


def test_folded_series_repeats_each_eighth():
    phases = (np.arange(10) * jitter.GOLDEN) % 1 / 8
    values = 1.0 + np.cos(2 * math.pi * 8 * phases)
    series = jitter.fit_periodic(phases, values, 2, fold=8)
    assert series(np.array([0.0, 0.125, 0.5 + 1 / 16])) == pytest.approx([2.0, 2.0, 0.0], abs=1e-9)


def test_series_needs_enough_samples():
    with pytest.raises(jitter.JitterError):
        jitter.fit_periodic([0.1, 0.2, 0.3], [1, 2, 3], 2)
    with pytest.raises(jitter.JitterError):
        jitter.fit_periodic([0.1, 0.2, 0.3, 0.4], [1, 2, float("nan"), 3], 1)


# noise sources

def test_white_and_flicker_of_a_known_density():
    frequency = np.logspace(4, 9, 6)
    white, flicker = jitter.white_and_flicker(frequency, 2e-22 + 4e-16 / frequency)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker == pytest.approx(4e-16, rel=1e-6)


@pytest.mark.parametrize("density", [[1e-22, -1e-22, 1e-22], [1e-22, float("nan"), 1e-22], [1e-22]])
def test_white_and_flicker_reject_garbled_densities(density):
    with pytest.raises(jitter.JitterError):
        jitter.white_and_flicker(np.logspace(4, 6, len(density)), density)


def test_ring_coefficients_of_a_sine_isf():
    phases = np.arange(16) / 16
    h = 1e13 * np.sin(2 * math.pi * phases) + 2e12
    white = np.full(16, 3e-22)
    flicker = np.full(16, 1e-16)
    a, b = jitter.ring_coefficients([h, h], [white, white], [flicker, flicker])
    assert a == pytest.approx(2 * (0.5e26 + 4e24) * 3e-22 / (2 * math.pi) ** 2)
    assert b == pytest.approx(2 * (2e12 * 1e-8) ** 2 / (2 * math.pi) ** 2)


def test_noise_that_misses_the_sensitive_half_adds_nothing():
    # the noise modulation matters: noise only where the sensitivity is zero leaves the ring quiet
    phases = np.arange(16) / 16
    h = np.where(phases < 0.5, 1e13, 0.0)
    white = np.where(phases < 0.5, 0.0, 1e-21)
    a, b = jitter.ring_coefficients([h], [white], [white * 1e6])
    assert a == 0 and b == 0


def test_cycle_variance_of_a_constant_sensitivity():
    # white one-sided W through a constant h diffuses the phase by h^2 W / 2 rad^2 a second
    h, white = 1e13, 2e-22
    rate = jitter.cycle_variance_rate([[h, h]], [[white, white]], PERIOD)
    assert rate == pytest.approx(h ** 2 * white / 2 * PERIOD / (2 * math.pi / PERIOD) ** 2)


def test_ring_coefficients_reject_mismatched_inputs():
    with pytest.raises(jitter.JitterError):
        jitter.ring_coefficients([[1e13, 1e13]], [[1e-22]], [[0.0]])
    with pytest.raises(jitter.JitterError):
        jitter.ring_coefficients([[1e13]], [[-1e-22]], [[0.0]])


# loop

def test_pump_transfer_is_the_filter_impedance():
    frequency = np.logspace(3, 9, 13)
    pump, _, _ = jitter.filter_transfers(PARTS, frequency)
    assert pump == pytest.approx(PARTS.impedance(2j * math.pi * frequency), rel=1e-9)


def test_resistor_transfers_split_by_capacitance_at_low_frequency():
    total = PARTS.c1 + PARTS.c2 + PARTS.c3
    _, r2, r3 = jitter.filter_transfers(PARTS, np.array([1.0]))
    assert abs(r2[0]) == pytest.approx(PARTS.c2 / total, rel=1e-3)
    assert abs(r3[0]) == pytest.approx((PARTS.c1 + PARTS.c2) / total, rel=1e-3)


def test_loop_shapes_each_source():
    frequency = np.array([1e3, 1e9])
    icp, kvco, n = 40e-6, 4.8e9, 16
    spectra = jitter.loop_spectra(frequency, np.array([1.0, 1.0]), PARTS, icp, kvco, n, 2e-9,
                                  np.array([1e-22, 1e-22]), 398.15)
    # ring: high-passed, passes at 1 GHz
    assert spectra["ring"][0] < 1e-6
    assert spectra["ring"][1] == pytest.approx(1.0, rel=0.01)
    # pump: inside the loop the output phase follows the pump current as 2 pi N / Icp
    assert spectra["pump"][0] == pytest.approx((2 * math.pi * n / icp) ** 2 * 1e-22, rel=0.01)
    assert spectra["resistors"][1] < spectra["resistors"][0] * 1e3


def test_loop_rejects_a_negative_kvco():
    with pytest.raises(jitter.JitterError):
        jitter.loop_spectra(np.array([1e6]), np.array([1.0]), PARTS, 40e-6, -4.8e9, 16, 0, np.array([0.0]), 300)


# integration

def test_flat_phase_noise_integrates_to_a_known_jitter():
    frequency = jitter.frequency_grid()
    density = np.full(frequency.size, 1e-12)
    expected = math.sqrt(1e-12 * (100e6 - 10e3)) / (2 * math.pi * 4e9)
    assert jitter.integrated_jitter(frequency, density, 4e9) == pytest.approx(expected, rel=1e-4)


def test_inverse_square_phase_noise_integrates_to_a_known_jitter():
    frequency = jitter.frequency_grid()
    density = 1e3 / frequency ** 2
    expected = math.sqrt(1e3 * (1 / 10e3 - 1 / 100e6)) / (2 * math.pi * 4e9)
    assert jitter.integrated_jitter(frequency, density, 4e9) == pytest.approx(expected, rel=1e-3)


@pytest.mark.parametrize("case", ["narrow", "negative", "nan", "order"])
def test_integration_rejects_garbled_spectra(case):
    frequency = jitter.frequency_grid()
    density = np.full(frequency.size, 1e-12)
    if case == "narrow":
        frequency, density = frequency[5:], density[5:]
    elif case == "negative":
        density[3] = -1e-12
    elif case == "nan":
        density[3] = np.nan
    else:
        frequency = frequency[::-1]
    with pytest.raises(jitter.JitterError):
        jitter.integrated_jitter(frequency, density, 4e9)


# transient check

def test_variance_growth_of_a_random_walk():
    generator = np.random.default_rng(7)
    step = 20e-15
    errors = np.cumsum(generator.normal(0, step, 20000))
    slope, _ = jitter.variance_growth(errors, 30)
    assert slope == pytest.approx(step ** 2, rel=0.1)


def test_noiseless_timing_has_no_growth():
    slope, intercept = jitter.variance_growth(np.full(400, 1e-15), 30)
    assert slope == pytest.approx(0.0, abs=1e-40) and intercept == pytest.approx(0.0, abs=1e-40)


def test_variance_growth_needs_cycles():
    with pytest.raises(jitter.JitterError):
        jitter.variance_growth(np.zeros(50), 30)


# netlist and lock point

RING_TEXT = """
.subckt ring_vco vtune band0 ph0 ph1 vdd vss
Nh vring vtune vdd vdd pmos_slvt nfin=4
""" + "".join(f"Np{k} ph{k % 2} ph{(k + 1) % 2} vring vdd pmos_slvt nfin=2\n" for k in range(8)) + """
Nn1 ph0 ph1 mid vss nmos_slvt nfin=2
Nn2 mid ph1 vss vss nmos_slvt nfin=2
.ends
"""


def test_shared_nodes_find_the_lowered_supply_only():
    assert jitter.shared_nodes(RING_TEXT) == ["vring"]


def test_shared_nodes_need_the_ring():
    with pytest.raises(jitter.JitterError):
        jitter.shared_nodes(".subckt other a b\n.ends\n")


def test_lock_takes_the_magnitude_of_kvco_and_rejects_bad_points():
    lock = jitter.Lock(band=6, vtune=0.27, n=16, parts=PARTS, icp=40e-6, kvco=-4.8e9)
    assert lock.kvco == 4.8e9
    with pytest.raises(jitter.JitterError):
        jitter.Lock(band=16, vtune=0.27, n=16, parts=PARTS, icp=40e-6, kvco=-4.8e9)
    with pytest.raises(jitter.JitterError):
        jitter.Lock(band=6, vtune=0.27, n=16, parts=PARTS, icp=0.0, kvco=-4.8e9)


def test_kick_plan_interleaves_and_spaces_the_kicks():
    plan = jitter.kick_plan(["vring"], PERIOD, 20, 6)
    assert len(plan["ph0"]) == 20 and len(plan["vring"]) == 6
    every = np.sort(np.concatenate([plan["ph0"], plan["vring"]]))
    assert np.min(np.diff(every)) > (jitter.KICK_SPACING - 1) * PERIOD
    # the lowered supply is kicked through the run, not in one block
    slots = np.searchsorted(every, plan["vring"])
    assert slots.min() < 6 and slots.max() > 19


def test_one_lowered_supply_only():
    assert jitter.noise_sources(["ph0", "ph1", "vring"]) == ["ph0", "ph1", "header"]
    assert jitter.noise_sources(["ph0", "ph1"]) == ["ph0", "ph1"]
    with pytest.raises(jitter.JitterError):
        jitter.noise_sources(["ph0", "vring", "vfoot"])


def test_each_train_keeps_its_own_start_up_offset():
    kicks = np.array([6.3, 11.6]) * PERIOD
    shifts = np.array([-0.3e-12, 0.5e-12])
    first, reference = synthetic_run(kicks, shifts)
    second = first + 0.2e-12
    edges = np.concatenate([reference, reference + 0.5 * PERIOD])
    delays = np.concatenate([first - reference, second - reference])
    labels = np.repeat([0, 1], reference.size)
    found, residual = jitter.kick_shifts(edges, delays, kicks, 1.0 * PERIOD, labels)
    assert found == pytest.approx(shifts, abs=1e-18)
    # without the labels the offset of the second train spoils the fit
    _, joined = jitter.kick_shifts(edges, delays, kicks, 1.0 * PERIOD)
    assert joined > 0.05e-12


def test_phase_noise_plot_needs_its_table(tmp_path):
    from jonspan import plots

    with pytest.raises(FileNotFoundError):
        plots.phase_noise(tmp_path / "missing.csv", "Phase noise estimate")
    empty = tmp_path / "empty.csv"
    empty.write_text("frequency_hz,free_running,ring,resistors,pump,total\n")
    with pytest.raises(ValueError):
        plots.phase_noise(empty, "Phase noise estimate")


# the bench's lock point

def lock_point_session(tmp_path):
    from types import SimpleNamespace

    corner = type("Corner", (dict,), {"name": "tt"})(res_scale=1.0, cap_scale=1.0, wire_scale=1)
    corner.params = dict(corner)
    netlist = tmp_path / "cells.spice"
    netlist.write_text("")
    return SimpleNamespace(corner=corner, netlist=netlist, path=lambda name: tmp_path / name, cpu={})


def test_jitter_bench_takes_the_shared_lock_point_with_the_pump_at_reset_trim(monkeypatch, tmp_path):
    from benches import jitter as bench
    from jonspan import design, lockpoint, sizing

    point = lockpoint.LockPoint(n=16, fref=250e6, band=6, trim=design.RESET_TRIM + 2, clamp=(0.22, 0.30, 0.38),
                                vlock=0.31, kvco=-4.8e9, fit=(0.0, -4.8e9, 4.0e9), header=2e-15,
                                currents={design.RESET_TRIM: (40e-6, 42e-6), design.RESET_TRIM + 2: (50e-6, 52e-6)},
                                calibration=None)
    asked, headers = [], []
    monkeypatch.setattr(lockpoint, "measure", lambda session, codes: asked.append(codes) or point)
    monkeypatch.setattr(sizing, "filter_from_netlist", lambda text, res, cap, header: headers.append(header) or PARTS)
    lock = bench.lock_point(lock_point_session(tmp_path))
    assert asked == [(design.RESET_TRIM,)]
    assert headers == [2e-15]
    assert (lock.band, lock.vtune, lock.n, lock.trim) == (6, 0.31, 16, design.RESET_TRIM)
    assert lock.icp == pytest.approx(41e-6)
    assert lock.kvco == pytest.approx(4.8e9)


def test_jitter_bench_fails_without_a_lock_point(monkeypatch, tmp_path):
    from benches import jitter as bench
    from jonspan import lockpoint

    def missing(session, codes):
        raise lockpoint.LockPointError("no band brackets 4.000 GHz")

    monkeypatch.setattr(bench, "Session", lambda *args, **kwargs: lock_point_session(tmp_path))
    monkeypatch.setattr(lockpoint, "measure", missing)
    assert bench.main([]) == 1


def test_the_noise_deck_reads_the_header_again_with_its_bias_held():
    from types import SimpleNamespace
    nodes = ["ph0", "ph1", "vring"]
    frozen = {node: [0.1, 0.2] for node in nodes}
    deck = jitter.noise_deck(SimpleNamespace(vtune=0.3, band=3), nodes, frozen, np.ones((3, 2)))
    # the bias block's ladder feeds the header's leg, and Cfix is shorted only after every normal read
    assert "Xbias iref vref ibias vlo vmid vhdr vdd_ring 0 bias" in deck
    assert "Vhdr" not in deck
    alter = deck.index("alter @c.xring.cfix[capacitance] = 1")
    assert deck.rindex("noise_1_header.txt") < alter < deck.index("noise_0_header_quiet.txt")
    assert deck.count("header_quiet.txt") == 2


def test_the_bias_chain_turns_its_current_into_phase_through_the_mean_sensitivity():
    # h of 2e12 rad/C on 1e-22 A^2/Hz: (2e12 * 1e-11)^2 / (2 pi 1e6)^2 = 400 / 3.948e13 = 1.013e-11 at 1 MHz;
    # a sensitivity that changes sign over the cycle averages out
    chain = jitter.BiasChain([1e4, 1e6, 1e8], [[1e-20, 1e-22, 1e-22]] * 2, [2e12, 2e12])
    assert chain.phase_density(1e6) == pytest.approx(1.0132e-11, rel=1e-3)
    assert np.shape(chain.phase_density(1e6)) == ()
    assert chain.phase_density(np.array([1e6, 1e6])) == pytest.approx([1.0132e-11] * 2, rel=1e-3)
    # read between the points on a log-log line: 1e-21 at 100 kHz
    assert chain.phase_density(1e5) == pytest.approx(400 * 10 / (2 * np.pi * 1e5) ** 2, rel=1e-3)
    assert jitter.BiasChain([1e4, 1e6], [[1e-22, 1e-22]] * 2, [2e12, -2e12]).phase_density(1e5) == pytest.approx(0)
    free = jitter.Ring(2.0, 3.0, 250e-12, {}, np.zeros((1, 1)), np.zeros((1, 1)), np.zeros((1, 1)), ["header"],
                       1e-15, 0.0, 0.0, chain)
    assert free.density(1e6) == pytest.approx(2e-12 + 3e-18 + 1.0132e-11, rel=1e-3)


def test_a_garbled_bias_chain_fails():
    with pytest.raises(jitter.JitterError):
        jitter.BiasChain([1e6, 1e4], [[1e-22, 1e-22]], [1e12])
    with pytest.raises(jitter.JitterError):
        jitter.BiasChain([1e4, 1e6], [[1e-22, float("nan")]], [1e12])
    with pytest.raises(jitter.JitterError):
        jitter.BiasChain([1e4, 1e6], [[1e-22, 1e-22]], [1e12, 1e12])
