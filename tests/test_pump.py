import numpy as np
import pytest

from jonspan import design, pump
from jonspan.measure import MeasurementError


def square(time, rises, width, level=0.7, edge=1e-12):
    value = np.zeros_like(time)
    for rise in rises:
        value += level * np.clip((time - rise) / edge, 0, 1) * np.clip((rise + width + edge - time) / edge, 0, 1)
    return value


# pulse widths

def test_offsets_at_edges():
    time = np.linspace(0, 10e-9, 1001)
    first = 0.3 + 1e6 * time
    second = np.full(time.size, 0.3)
    assert pump.offsets_at([2e-9, 5e-9], time, first, second) == pytest.approx([2e-3, 5e-3])
    assert pump.offsets_at([2e-9], time, second, first) == pytest.approx([-2e-3])
    with pytest.raises(MeasurementError):
        pump.offsets_at([], time, first, second)
    with pytest.raises(MeasurementError):
        pump.offsets_at([12e-9], time, first, second)


def detector_waves(ref_edges, dummy_less_vcp):
    time = np.linspace(0, 12e-9, 12001)
    ref = np.where(np.any([(time >= edge) & (time < edge + 2e-9) for edge in ref_edges], axis=0), 0.7, 0.0)
    vcp = np.full(time.size, 0.3)
    dummy = vcp + np.interp(time, [0, 12e-9], dummy_less_vcp)
    return {"waves": {"ref": (time, ref), "dummy": (time, dummy), "vcp": (time, vcp)}, "vdd": 0.7}


def test_dummy_offsets_read_at_each_rising_ref_edge():
    # dummy ramps from -6 mV to +6 mV over 12 ns, so -4 mV at 2 ns, 0 at 6 ns and +4 mV at 10 ns
    offsets = pump.dummy_offsets(detector_waves([2e-9, 6e-9, 10e-9], [-6e-3, 6e-3]))
    assert offsets == pytest.approx([-4e-3, 0.0, 4e-3], abs=0.02e-3)


def test_dummy_offsets_without_a_ref_edge_fail():
    with pytest.raises(MeasurementError):
        pump.dummy_offsets(detector_waves([], [-6e-3, 6e-3]))


def test_largest_magnitude_keeps_its_sign_in_either_order():
    assert pump.largest_magnitude([1e-3, -3e-3, 2e-3]) == -3e-3
    assert pump.largest_magnitude([-1e-3, 3e-3, -2e-3]) == 3e-3
    with pytest.raises(MeasurementError):
        pump.largest_magnitude([])
    with pytest.raises(MeasurementError):
        pump.largest_magnitude([1e-3, float("nan")])


def test_pulse_widths_of_known_pulses():
    time = np.linspace(0, 10e-9, 100001)
    value = square(time, [1e-9, 5e-9], 30e-12)
    widths = pump.pulse_widths(time, value, 0.35)
    assert widths == pytest.approx([30e-12, 30e-12], abs=0.2e-12)


def test_pulse_widths_tell_width_from_gap():
    time = np.linspace(0, 3e-9, 30001)
    value = square(time, [0.5e-9, 1.5e-9], 60e-12)
    assert pump.pulse_widths(time, value, 0.35) == pytest.approx([60e-12, 60e-12], abs=0.2e-12)
    inverted = 0.7 - value
    assert pump.pulse_widths(time, inverted, 0.35) == pytest.approx([940e-12], abs=0.2e-12)


def test_pulse_widths_without_a_pulse_fail():
    time = np.linspace(0, 1e-9, 101)
    with pytest.raises(MeasurementError):
        pump.pulse_widths(time, np.zeros_like(time), 0.35)
    with pytest.raises(MeasurementError):
        pump.pulse_widths(time, np.zeros(5), 0.35)


# window variation

def test_window_variation_picks_the_worst_side_in_both_orders():
    low_worse = {0.22: 38e-6, 0.30: 40e-6, 0.38: 41e-6}
    high_worse = {0.22: 39e-6, 0.30: 40e-6, 0.38: 42e-6}
    assert pump.window_variation(low_worse) == pytest.approx(0.05)
    assert pump.window_variation(high_worse) == pytest.approx(0.05)
    assert pump.window_variation({0.22: 40e-6, 0.30: 40e-6, 0.38: 44e-6}) == pytest.approx(0.10)


def test_window_variation_ignores_points_outside_the_window():
    currents = {0.15: 20e-6, 0.22: 40e-6, 0.30: 40e-6, 0.38: 40.4e-6}
    assert pump.window_variation(currents) == pytest.approx(0.01)


def test_window_variation_needs_the_center_and_the_span():
    with pytest.raises(MeasurementError):
        pump.window_variation({0.22: 40e-6, 0.38: 40e-6})
    with pytest.raises(MeasurementError):
        pump.window_variation({0.26: 40e-6, 0.30: 40e-6, 0.38: 40e-6})
    with pytest.raises(MeasurementError):
        pump.window_variation({0.22: 40e-6, 0.30: -40e-6, 0.38: 40e-6})


# mismatch and trim steps

def test_mismatch_is_symmetric_and_relative_to_the_mean():
    assert pump.mismatch(40e-6, 44e-6) == pytest.approx(4 / 42)
    assert pump.mismatch(44e-6, 40e-6) == pytest.approx(4 / 42)
    with pytest.raises(MeasurementError):
        pump.mismatch(-40e-6, 40e-6)
    with pytest.raises(MeasurementError):
        pump.mismatch(float("nan"), 40e-6)


def test_largest_trim_step_finds_the_largest_ratio_anywhere():
    first = {0: 30.0, 1: 31.5, 2: 32.0, 3: 32.5}
    last = {0: 30.0, 1: 30.5, 2: 31.0, 3: 32.55}
    assert pump.largest_trim_step(first) == pytest.approx(0.05)
    assert pump.largest_trim_step(last) == pytest.approx(0.05)


def test_largest_trim_step_rejects_a_falling_or_broken_code_set():
    with pytest.raises(MeasurementError):
        pump.largest_trim_step({0: 30.0, 1: 29.0, 2: 31.0})
    with pytest.raises(MeasurementError):
        pump.largest_trim_step({0: 30.0, 2: 31.0})
    with pytest.raises(MeasurementError):
        pump.largest_trim_step({0: 30.0})


# loop sign

def test_sign_check_needs_both_directions():
    assert pump.sign_check((-2.4e-3, 2.4e-3), 2.4e-3) == 1
    assert pump.sign_check((2.4e-3, -2.4e-3), 2.4e-3) == 0
    assert pump.sign_check((-2.4e-3, -2.4e-3), 2.4e-3) == 0
    assert pump.sign_check((-0.1e-3, 0.1e-3), 2.4e-3) == 0
    with pytest.raises(MeasurementError):
        pump.sign_check((-1e-3, 1e-3), 0.0)


# sampling and averaging

def test_value_at_and_average_over_a_ramp():
    time = np.linspace(0, 4e-9, 401)
    ramp = 1e3 * time
    assert pump.value_at(time, ramp, 1e-9) == pytest.approx(1e-6)
    assert pump.average_over(time, ramp, 1e-9, 3e-9) == pytest.approx(2e-6, rel=1e-4)
    with pytest.raises(MeasurementError):
        pump.value_at(time, ramp, 5e-9)
    with pytest.raises(MeasurementError):
        pump.average_over(time, ramp, 3e-9, 1e-9)


def test_drift_current_has_the_sign_of_the_change():
    assert pump.drift_current(5e-12, 0.35, 0.34, 1e-6) == pytest.approx(-50e-9)
    assert pump.drift_current(5e-12, 0.34, 0.35, 1e-6) == pytest.approx(50e-9)
    with pytest.raises(MeasurementError):
        pump.drift_current(5e-12, 0.34, 0.35, 0.0)


# deck helpers

# iref source study

def test_largest_change_finds_the_worst_point_and_side_in_both_orders():
    low = {(0, 0.22): (32e-6, 32e-6), (3, 0.30): (40e-6, 40e-6)}
    up_worse = {(0, 0.22): (32.8e-6, 32.4e-6), (3, 0.30): (40.4e-6, 40.4e-6)}
    dn_worse = {(0, 0.22): (32.4e-6, 32.8e-6), (3, 0.30): (40.4e-6, 40.4e-6)}
    assert pump.largest_change(low, up_worse) == pytest.approx(0.025)
    assert pump.largest_change(low, dn_worse) == pytest.approx(0.025)
    assert pump.largest_change({1: 40e-6, 2: 40e-6}, {1: 40.4e-6, 2: 39e-6}) == pytest.approx(0.025)
    assert pump.largest_change({1: 40e-6, 2: 40e-6}, {1: 39e-6, 2: 40.4e-6}) == pytest.approx(0.025)


def test_largest_change_refuses_unequal_or_broken_tables():
    with pytest.raises(MeasurementError):
        pump.largest_change({1: 40e-6}, {2: 40e-6})
    with pytest.raises(MeasurementError):
        pump.largest_change({}, {})
    with pytest.raises(MeasurementError):
        pump.largest_change({1: (40e-6, 40e-6)}, {1: 40e-6})
    with pytest.raises(MeasurementError):
        pump.largest_change({1: 40e-6}, {1: float("nan")})
    with pytest.raises(MeasurementError):
        pump.largest_change({1: -40e-6}, {1: 40e-6})


def test_smallest_source_resistance_of_a_known_diode():
    # 0.25 V on the diode and 10 uA: 1 MOhm takes 2.5% and 100 MOhm 0.025%, so the change is 2.475%,
    # and 1% of the near-ideal current goes at 1 / (0.01 * 10 uA / 0.25 V + 1 / 100 MOhm) = 2.439 MOhm
    change = 0.25 / 1e6 / 10e-6 - 0.25 / 100e6 / 10e-6
    assert pump.smallest_source_resistance(change) == pytest.approx(2.439e6, rel=1e-3)
    # twice the change needs about twice the resistance, and a change under the limit needs less than 1 MOhm
    assert pump.smallest_source_resistance(2 * change) == pytest.approx(4.762e6, rel=1e-3)
    assert pump.smallest_source_resistance(0.005) < 1e6
    assert pump.smallest_source_resistance(change, limit=0.02) == pytest.approx(1.0 / (1e-8 + 0.02 / change * 0.99e-6))


def test_smallest_source_resistance_refuses_a_broken_study():
    for change, low, high in ((0.0, 1e6, 100e6), (-0.01, 1e6, 100e6), (float("nan"), 1e6, 100e6),
                              (0.02, 100e6, 1e6), (0.02, 0.0, 100e6), (0.02, 1e6, float("inf"))):
        with pytest.raises(MeasurementError):
            pump.smallest_source_resistance(change, low, high)


def test_reference_sources_take_the_source_resistance():
    assert "Riref iref 0 1e+06" in pump.reference_sources()
    assert "Riref iref 0 1e+08" in pump.reference_sources(pump.IREF_HIGH_OHMS)


def test_pump_currents_refuse_an_empty_run():
    with pytest.raises(ValueError):
        pump.pump_currents(None, [], [0.25])
    with pytest.raises(ValueError):
        pump.pump_currents(None, [8], [])


def test_trim_levels_are_lsb_first():
    assert pump.trim_levels(8, 0.7) == [0.0, 0.0, 0.0, 0.7]
    assert pump.trim_levels(3, 0.7) == [0.7, 0.7, 0.0, 0.0]
    assert pump.trim_levels(1, 0.7) == [0.7, 0.0, 0.0, 0.0]
    with pytest.raises(ValueError):
        pump.trim_levels(16, 0.7)


def test_sweeps_use_one_dc_run_for_even_points():
    assert len(pump._sweeps([0.15, 0.25, 0.35])) == 1
    assert len(pump._sweeps([0.15, 0.2, 0.35])) == 3


def test_clock_edges_reject_overlap():
    points = pump.clock_edges([1e-9, 5e-9], 4e-9, 2e-9)
    assert points[1:3] == [(1e-9, 0.0), (1e-9 + pump.EDGE_SECONDS, 1.0)]
    with pytest.raises(ValueError):
        pump.clock_edges([1e-9, 1.01e-9], 4e-9, 2e-9)


# refusals of bad samples

def test_value_at_and_average_over_refuse_nan_samples():
    time = np.linspace(0, 4e-9, 401)
    ramp = 1e3 * time
    ramp[200] = np.nan
    with pytest.raises(MeasurementError):
        pump.value_at(time, ramp, 1e-9)
    with pytest.raises(MeasurementError):
        pump.average_over(time, ramp, 1e-9, 3e-9)
    broken_time = np.linspace(0, 4e-9, 401)
    broken_time[10] = np.nan
    with pytest.raises(MeasurementError):
        pump.value_at(broken_time, 1e3 * time, 1e-9)
    with pytest.raises(MeasurementError):
        pump.average_over(time[:5], ramp[:4], 0.0, 1e-11)


# trim tables

def test_design_ratios_are_the_drawn_ratios():
    drawn = pump.drawn_trim_ratios()
    assert len(drawn) == 16 and drawn[design.RESET_TRIM] == pytest.approx(1.0)
    assert design.TRIM_RATIOS == pytest.approx(drawn, abs=1e-6)


def test_drawn_ratios_are_near_geometric_and_span_the_spread():
    ratios = np.array(pump.drawn_trim_ratios())
    steps = ratios[1:] / ratios[:-1] - 1
    assert steps.min() > 0.074 and steps.max() < 0.076
    assert ratios[0] == pytest.approx(0.805, abs=0.002) and ratios[-1] == pytest.approx(2.382, abs=0.003)


def test_drawn_ratios_follow_the_step_parameter():
    text = (pump.ROOT / "circuits" / "charge_pump.sp").read_text()
    assert "trim_step=1.075 " in text
    wider = pump.drawn_trim_ratios(text.replace("trim_step=1.075 ", "trim_step=1.09 "))
    assert wider[-1] / wider[0] > pump.drawn_trim_ratios(text)[-1] / pump.drawn_trim_ratios(text)[0] * 1.2
    with pytest.raises(ValueError):
        pump.drawn_trim_ratios(text.replace("Xfine3", "Xother"))
    with pytest.raises(ValueError):
        pump.drawn_trim_ratios(text.replace("Xcoarse1", "Xother"))


def test_drawn_ratios_take_coarse_units_in_and_fine_units_out():
    # Doubling the first coarse unit moves only codes 4 and up, and doubling the first fine unit moves
    # only the codes where it is on (4k to 4k+2), both relative to code 3.
    text = (pump.ROOT / "circuits" / "charge_pump.sp").read_text()
    base = np.array(pump.drawn_trim_ratios(text))
    coarse = np.array(pump.drawn_trim_ratios(text.replace("nfin={floor(coarse_fins*(trim_group-1)+0.5)}",
                                                          "nfin={2*floor(coarse_fins*(trim_group-1)+0.5)}")))
    assert coarse[:4] == pytest.approx(base[:4]) and np.all(coarse[4:] > base[4:] * 1.1)
    fine = np.array(pump.drawn_trim_ratios(text.replace("nfin={floor(pdiode_fins*(trim_step-1)+0.5)}",
                                                        "nfin={2*floor(pdiode_fins*(trim_step-1)+0.5)}")))
    on = np.array([code % 4 != 3 for code in range(16)])
    assert np.all(fine[on] < base[on] * 0.96) and fine[~on] == pytest.approx(base[~on])


def test_trim_ratio_error_takes_the_worst_code_in_both_orders():
    drawn = [0.5, 0.75, 1.0, 1.25]
    low_worse = {0: 0.49, 1: 0.75, 2: 1.0, 3: 1.26}
    high_worse = {0: 0.5025, 1: 0.75, 2: 1.0, 3: 1.275}
    assert pump.trim_ratio_error(low_worse, drawn, reference=2) == pytest.approx(0.02)
    assert pump.trim_ratio_error(high_worse, drawn, reference=2) == pytest.approx(0.02)
    assert pump.trim_ratio_error({0: 1.0, 2: 2.0}, drawn, reference=2) == pytest.approx(0.0)
    with pytest.raises(MeasurementError):
        pump.trim_ratio_error({0: 0.5, 1: 0.75}, drawn, reference=2)
    with pytest.raises(MeasurementError):
        pump.trim_ratio_error({0: float("nan"), 2: 1.0}, drawn, reference=2)
    with pytest.raises(MeasurementError):
        pump.trim_ratio_error({7: 1.0, 2: 1.0}, drawn, reference=2)


class RecordingSession:
    """Stands in for ngspice: answers each printed current with a value from its code, and records the
    name and netlist of every run."""

    def __init__(self):
        self.corner = type("Corner", (), {"vdd": 0.7})()
        self.runs = []

    def run(self, name, body, netlist=None):
        import re

        self.runs.append((name, netlist))
        lines = []
        for value in re.findall(r"^print (\S+) \S+_at$", body, re.M):
            _, state, code, label = value.split("_")
            lines += [f"{value} = {(1 if state == 'up' else 2) * int(code) * 1e-6}", f"{value}_at = {int(label) / 1e4}"]
        return "\n".join(lines)


def test_pump_currents_run_under_the_name_given_and_read_each_code():
    session = RecordingSession()
    found = pump.pump_currents(session, [3, 8], [0.26, 0.30], name="pump_seed07", netlist="draw.spice")
    assert session.runs == [("pump_seed07", "draw.spice")]
    # up answered 1 uA a code and dn 2 uA a code, so a swapped side or code shows
    assert found[(8, 0.30)] == (pytest.approx(8e-6), pytest.approx(16e-6))
    assert found[(3, 0.26)] == (pytest.approx(3e-6), pytest.approx(6e-6))
    assert pump.pump_currents(session, [8], [0.30])[(8, 0.30)][0] == pytest.approx(8e-6)
    assert session.runs[-1] == ("pump_currents", None)


def test_currents_over_seeds_give_each_seed_its_own_run_and_netlist(tmp_path):
    from jonspan.spice import ROOT

    session = RecordingSession()
    session.netlist = tmp_path / "cells.spice"
    session.netlist.write_text((ROOT / "circuits" / "bias.sp").read_text()
                               + (ROOT / "circuits" / "charge_pump.sp").read_text())
    session.corner = type("Corner", (dict,), {"vdd": 0.7})(vth_sigma=0.02)
    session.path = lambda name: tmp_path / name
    found = pump.currents_over_seeds(session, [2, 5], [8], [0.30])
    assert sorted(found) == [2, 5]
    assert session.runs == [("pump_seed02", tmp_path / "pump_seed02.spice"), ("pump_seed05", tmp_path / "pump_seed05.spice")]
    assert session.netlist == tmp_path / "cells.spice"
    # the two draws differ from each other
    assert (tmp_path / "pump_seed02.spice").read_text() != (tmp_path / "pump_seed05.spice").read_text()


def test_currents_over_seeds_refuses_an_empty_seed_list():
    with pytest.raises(ValueError):
        pump.currents_over_seeds(None, [], [8], [0.30])


def test_mismatch_spread_names_the_worst_seed_in_both_orders():
    from benches import pump_mismatch

    sigma, worst, seed = pump_mismatch.spread({1: 0.01, 2: -0.02, 3: 0.005})
    assert (worst, seed) == (pytest.approx(0.02), 2)
    assert pump_mismatch.spread({1: -0.005, 2: 0.01, 3: 0.03})[1:] == (pytest.approx(0.03), 3)
    assert sigma == pytest.approx(np.std([0.01, -0.02, 0.005], ddof=1))
    with pytest.raises(MeasurementError):
        pump_mismatch.spread({1: 0.01})
    with pytest.raises(MeasurementError):
        pump_mismatch.spread({1: 0.01, 2: float("nan")})


class PresetSession:
    """Answers the preset's operating point with a printed log, and records the deck."""

    def __init__(self, log):
        self.corner = type("Corner", (), {"vdd": 0.7})()
        self.log = log
        self.bodies = []

    def run(self, name, body):
        self.bodies.append(body)
        return self.log


def test_idle_preset_sets_every_bias_and_pump_node_and_nothing_else():
    log = "iref = 2.63e-01\nxpump.pgate = 4.239e-01\nxbias.xdiode.m1 = 1.0e-02\nvcp#branch = 1e-9\nvup = 0.0\n"
    session = PresetSession(log)
    lines = pump.idle_preset(session, 3, 0.25)
    assert lines == [".ic v(iref)=0.263000 v(xpump.pgate)=0.423900 v(xbias.xdiode.m1)=0.010000"]
    assert "Vtrim0 trim0 0 0.7" in session.bodies[0] and "Vtrim2 trim2 0 0.0" in session.bodies[0]
    assert "Vcp vcp 0 0.25" in session.bodies[0]


def test_idle_preset_without_a_pump_node_fails():
    from jonspan.spice import SimulationError

    with pytest.raises(SimulationError):
        pump.idle_preset(PresetSession("iref = 0.26\n"), 3, 0.25)


# transfer about lock

def vcp_steps(rises, period, charges, capacitance, start=0.3):
    """vcp that steps down by each cycle's charge (out of vcp) 100 ps after each ref edge."""
    time = np.linspace(0, rises[-1] + period, 40001)
    vcp = np.full(time.size, start)
    for rise, charge in zip(rises, charges):
        vcp -= charge / capacitance * (time >= rise + 100e-12)
    return {"waves": {"vcp": (time, vcp)}, "ref_rises": list(rises), "period": period}


def test_charge_per_cycle_reads_each_cycle_out_of_vcp():
    # 5 pF: 1.6 fC out of vcp is a 0.32 mV fall, 0.8 fC into it a 0.16 mV rise
    rises = [2e-9, 6e-9, 10e-9]
    run = vcp_steps(rises, 4e-9, [1.6e-15, -0.8e-15, 0.4e-15], 5e-12)
    assert pump.charge_per_cycle(run, 5e-12) == pytest.approx([1.6e-15, -0.8e-15, 0.4e-15], rel=1e-6)
    assert pump.charge_per_cycle(run, 10e-12) == pytest.approx([3.2e-15, -1.6e-15, 0.8e-15], rel=1e-6)


def test_charge_per_cycle_past_the_run_fails():
    run = vcp_steps([2e-9, 6e-9], 4e-9, [1e-15, 1e-15], 5e-12)
    run["ref_rises"].append(12e-9)
    with pytest.raises(MeasurementError):
        pump.charge_per_cycle(run, 5e-12)


def test_zero_charge_offset_between_the_bracketing_points():
    # 40 uA with 0.08 fC at zero offset: the charge crosses zero at -2 ps
    offsets = [-6e-12, 0.0, 6e-12]
    charges = [40e-6 * offset + 0.08e-15 for offset in offsets]
    assert pump.zero_charge_offset(offsets, charges) == pytest.approx(-2e-12, abs=1e-16)
    assert pump.zero_charge_offset(offsets[::-1], charges[::-1]) == pytest.approx(-2e-12, abs=1e-16)
    charges = [40e-6 * offset - 0.08e-15 for offset in offsets]
    assert pump.zero_charge_offset(offsets, charges) == pytest.approx(2e-12, abs=1e-16)


def test_zero_charge_offset_outside_the_points_or_with_a_falling_charge_fails():
    offsets = [-6e-12, 0.0, 6e-12]
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, [1e-16, 2e-16, 3e-16])
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, [1e-16, 0.0, -1e-16])
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, [-1e-16, float("nan"), 1e-16])
    with pytest.raises(MeasurementError):
        pump.zero_charge_offset(offsets, [-1e-16, 1e-16])


def test_transfer_slope_of_a_bent_transfer():
    # 60 uA within +-2 ps and 40 uA beyond: the +-2 ps slope is 60 uA, the +-40 ps slope 41 uA
    def charge(offset):
        inner = np.clip(offset, -2e-12, 2e-12)
        return 60e-6 * inner + 40e-6 * (offset - inner)

    offsets = [-40e-12, -2e-12, 2e-12, 40e-12]
    charges = [charge(offset) for offset in offsets]
    assert pump.transfer_slope(offsets, charges, 2e-12) == pytest.approx(60e-6, rel=1e-9)
    assert pump.transfer_slope(offsets, charges, 40e-12) == pytest.approx(41e-6, rel=1e-9)
    # a pump of the wrong sign gives a negative slope
    assert pump.transfer_slope(offsets, [-q for q in charges], 2e-12) == pytest.approx(-60e-6, rel=1e-9)


def test_transfer_slope_without_both_sides_fails():
    with pytest.raises(MeasurementError):
        pump.transfer_slope([-2e-12, 2e-12], [-1e-16, 1e-16], 5e-12)
    with pytest.raises(MeasurementError):
        pump.transfer_slope([2e-12, 2e-12, -2e-12], [1e-16, 1e-16, -1e-16], 2e-12)
    with pytest.raises(MeasurementError):
        pump.transfer_slope([-2e-12, 2e-12], [-1e-16, 1e-16], 0.0)


def test_find_zero_offset_follows_a_zero_outside_the_first_offsets(monkeypatch):
    # 40 uA with the zero at -9 ps: the first run's charges are all positive, the line through them places
    # the zero, and the second run brackets it
    runs = []

    def charges(session, offsets, code, vcp, step, name):
        runs.append((name, list(offsets)))
        return np.array([40e-6 * (offset + 9e-12) for offset in offsets])

    monkeypatch.setattr(pump, "offset_charges", charges)
    assert pump.find_zero_offset(None, 15, 0.38) == pytest.approx(-9e-12, abs=1e-16)
    assert [name for name, _ in runs] == ["zero", "zero_wide"]
    runs.clear()
    monkeypatch.setattr(pump, "offset_charges",
                        lambda session, offsets, code, vcp, step, name: np.array([40e-6 * (o - 2e-12) for o in offsets]))
    assert pump.find_zero_offset(None, 3, 0.30) == pytest.approx(2e-12, abs=1e-16)


def test_find_zero_offset_with_a_falling_charge_fails(monkeypatch):
    monkeypatch.setattr(pump, "offset_charges",
                        lambda session, offsets, code, vcp, step, name: np.array([-40e-6 * o + 1e-15 for o in offsets]))
    with pytest.raises(MeasurementError):
        pump.find_zero_offset(None, 3, 0.30)
