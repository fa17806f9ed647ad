import math
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

import benches.model as bench
from benches.model import (LOCK_WINDOW, bracket_counts, composed_error, cpu_by_group, current_at,
                           figure_corners, lock_points,
                           lock_time, roundings, seed_errors)
from jonspan import calibration, design, jitter
from jonspan.filter import Loop as Targets, design as filter_design
from jonspan.lockpoint import RingCurves
from jonspan.measure import MeasurementError
from jonspan.spice import Corner

POINTS = design.VTUNE_POINTS
FREF = 250e6
CLAMP = (0.22, 0.30, 0.38)


def ladder(top=7.0e9, step=0.09, kvco=-4.0e9, curvature=0.0):
    return {band: [top / (1 + step) ** band + kvco * (v - 0.30) + curvature * (v - 0.30) ** 2 for v in POINTS]
            for band in range(16)}


def flat_currents(scale=1.0, tilt=0.0):
    """Design ratios times the sized current, with a tilt in A/V across vcp, the same up and dn."""
    return {(code, v): (value, value) for code in range(16) for v in POINTS
            for value in [scale * design.SIZED.icp * design.TRIM_RATIOS[code] * (1 + tilt * (v - 0.30))]}


def test_roundings_cover_floor_and_ceiling_of_the_final_counts():
    curves = RingCurves(frequencies=ladder())
    variants = roundings(16, curves, FREF, CLAMP)
    # search floors or ceilings, times floor or ceiling of the count at vlo and at vhi
    assert len(variants) == 8
    values = {tuple(rounding(index, 10.5) for index in range(30)) for rounding in variants}
    assert all(set(entry) <= {10, 11} for entry in values)
    assert (10,) * 30 in values


def test_bracket_counts_are_the_chosen_bands_last_counts_doubled():
    result = calibration.Calibration(3, 8, False, [("search", 8, "vmid", 128, 400), ("bracket", 4, "vlo", 256, 530),
                                                   ("bracket", 4, "vhi", 256, 480), ("bracket", 3, "vlo", 256, 520),
                                                   ("bracket", 3, "vhi", 256, 499)], 100)
    assert bracket_counts(result) == (1040, 998)
    with pytest.raises(calibration.CalibrationError):
        bracket_counts(calibration.Calibration(3, 8, False, result.counts[:4], 100))


def test_current_interpolates_each_side():
    currents = {(8, 0.22): (30e-6, 50e-6), (8, 0.38): (34e-6, 40e-6)}
    assert current_at(currents, 8, 0.30, 0) == pytest.approx(32e-6)
    assert current_at(currents, 8, 0.30, 1) == pytest.approx(45e-6)
    assert current_at(currents, 8, 0.30) == pytest.approx(38.5e-6)
    with pytest.raises(MeasurementError):
        current_at(currents, 8, 0.50)
    with pytest.raises(MeasurementError):
        current_at(currents, 7, 0.30)


def test_lock_points_and_their_terms_on_a_straight_ladder():
    curves = RingCurves(frequencies=ladder())
    found = lock_points(curves, flat_currents(), CLAMP, FREF)
    assert {point["n"] for point in found} == set(range(10, 17))
    for point in found:
        assert point["kvco"] == pytest.approx(4.0e9, rel=1e-6)
        assert 0.21 <= point["vlock"] <= 0.39
        assert abs(point["terms"]["clamp_span"]) < 1e-12
        assert abs(point["terms"]["icp_window"]) < 1e-12
        steps = [design.TRIM_RATIOS[k + 1] / design.TRIM_RATIOS[k] - 1 for k in range(15)]
        if 0 < point["trim"] < 15:
            assert abs(point["terms"]["trim_step_half"]) <= 0.5 * max(steps) + 1e-3
        # a straight ladder has no curvature to correct, so the residual is the correction's own error
        assert point["error"] == pytest.approx(design.TRIM_RATIOS[point["trim"]] * design.SIZED.icp * 4.0e9
                                               / point["n"] / design.target_product() - 1)


def test_pump_current_off_by_ten_percent_moves_the_error_by_ten_percent():
    curves = RingCurves(frequencies=ladder())
    nominal = {(p["n"], p["band"], p["trim"]): p["error"] for p in lock_points(curves, flat_currents(), CLAMP, FREF)}
    low = lock_points(curves, flat_currents(scale=0.9), CLAMP, FREF)
    for point in low:
        key = (point["n"], point["band"], point["trim"])
        if key in nominal:
            assert 1 + point["error"] == pytest.approx(0.9 * (1 + nominal[key]), rel=1e-9)
            assert point["terms"]["icp_drawn_ratio"] == pytest.approx(-0.1, abs=1e-9)
            assert point["icp_parts"]["reset"] == pytest.approx(-0.1, abs=1e-9)
            assert abs(point["icp_parts"]["law"]) < 1e-9


def test_icp_against_its_drawn_ratio_splits_into_reset_current_and_trim_law():
    curves = RingCurves(frequencies=ladder())
    # the reset code 2% low, every other code 3% above its drawn ratio to that reset current
    currents = {key: (value * 0.98 * (1 if key[0] == design.RESET_TRIM else 1.03),) * 2
                for key, (value, _) in flat_currents().items()}
    found = lock_points(curves, currents, CLAMP, FREF)
    assert any(point["trim"] != design.RESET_TRIM for point in found)
    for point in found:
        law = 0.0 if point["trim"] == design.RESET_TRIM else 0.03
        assert point["icp_parts"]["reset"] == pytest.approx(-0.02, abs=1e-9)
        assert point["icp_parts"]["law"] == pytest.approx(law, abs=1e-9)
        assert point["terms"]["icp_drawn_ratio"] == pytest.approx(0.98 * (1 + law) - 1, abs=1e-9)


def test_nominal_terms_compose_to_the_nominal_error():
    # curved rings, a tilted pump and a narrow measured clamp, so that every term is away from zero
    curves = RingCurves(frequencies=ladder(curvature=2.0e10))
    found = lock_points(curves, flat_currents(scale=0.97, tilt=0.2), (0.23, 0.30, 0.37), FREF)
    for point in found:
        assert abs(point["terms"]["curvature_residual"]) > 1e-4
        assert abs(point["terms"]["icp_window"]) > 1e-4
        assert composed_error(point["terms"]) == pytest.approx(point["error"], abs=1e-9)


def test_composed_error_of_known_terms():
    zero = dict(trim_step_half=0.0, count_quantisation=0.0, curvature_residual=0.0, clamp_span=0.0, icp_window=0.0,
                icp_drawn_ratio=0.0, seed_up=0.5, seed_down=0.5)
    assert composed_error(zero) == 0.0
    assert composed_error(dict(zero, trim_step_half=-0.025, icp_drawn_ratio=-0.01)) == pytest.approx(
        0.975 * 0.99 - 1)
    # a KVCO overestimate makes the trim pick too little current
    assert composed_error(dict(zero, curvature_residual=0.04)) == pytest.approx(1 / 1.04 - 1)
    assert composed_error(dict(zero, clamp_span=-0.01, count_quantisation=0.003)) == pytest.approx(
        1 / (0.99 * 1.003) - 1)
    missing = dict(zero)
    del missing["icp_drawn_ratio"]
    with pytest.raises(KeyError):
        composed_error(missing)


def test_a_narrow_clamp_shows_in_its_term():
    curves = RingCurves(frequencies=ladder())
    found = lock_points(curves, flat_currents(), (0.23, 0.30, 0.37), FREF)
    assert all(point["terms"]["clamp_span"] == pytest.approx(0.14 / 0.16 - 1) for point in found)


def test_seed_errors_take_the_worst_seed_of_each_side_in_either_order():
    curves = RingCurves(frequencies=ladder())
    found = lock_points(curves, flat_currents(), CLAMP, FREF)[:1]
    point = found[0]
    base = flat_currents()
    high_up = {key: (up * 1.02, dn) for key, (up, dn) in base.items()}
    low_down = {key: (up, dn * 0.97) for key, (up, dn) in base.items()}
    for order in ((high_up, low_down), (low_down, high_up)):
        seed_errors(found, dict(enumerate(order)), design.target_product())
        assert point["terms"]["seed_up"] == pytest.approx(0.02)
        assert point["terms"]["seed_down"] == pytest.approx(-0.03)
        worst = max(((1 + point["error"]) * 1.02 - 1, (1 + point["error"]) * 0.97 - 1), key=abs)
        assert point["worst_error"] == pytest.approx(worst)


def test_lock_time_adds_the_acquisition_to_the_calibration():
    curves = RingCurves(frequencies=ladder())
    found = [p for p in lock_points(curves, flat_currents(), CLAMP, FREF) if p["n"] == 16][:1]
    parts = filter_design(Targets(icp=40e-6, kvco=4e9, n=16, fc=10e6, phase_margin=60, t31=0.4))
    total, acquisition = lock_time(found[0], parts, curves, CLAMP, FREF, kpd_over_icp=1.0)
    assert acquisition >= LOCK_WINDOW
    assert total == found[0]["cycles"] + acquisition
    assert math.isfinite(total / FREF)


def test_unreachable_target_fails():
    curves = RingCurves(frequencies=ladder(top=3.0e9))
    with pytest.raises(calibration.CalibrationError):
        lock_points(curves, flat_currents(), CLAMP, FREF)


# Rows by corner and CPU by run

LIMITS_TEXT = """
[[corner]]
name = "tt"
[[corner]]
name = "ss"
[[corner]]
name = "ff"

[[spec]]
name = "jitter"
figure = "model.jitter_rms_ps"
corners = ["ss"]

[[spec]]
name = "jitter_wire2"
figure = "model.jitter_rms_ps"
corners = ["ff"]
at = {wire_scale = 2}

[[spec]]
name = "bandwidth_low"
figure = "model.bandwidth_min_mhz"
"""


def test_figure_corners_of_the_locked_rows():
    assert figure_corners("model.jitter_rms_ps") == {"ss"}
    assert figure_corners("model.loop_gain_error_pct") == {"tt", "ss", "ff"}


def test_figure_corners_join_rows_and_take_every_corner_without_a_list(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    assert figure_corners("model.jitter_rms_ps", limits) == {"ss", "ff"}
    assert figure_corners("model.bandwidth_min_mhz", limits) == {"tt", "ss", "ff"}
    assert figure_corners("model.lock_time_us", limits) == set()


def test_figure_corners_fail_on_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(OSError):
        figure_corners("model.jitter_rms_ps", tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(LIMITS_TEXT.replace('corners = ["ss"]', 'corners = ["ss"'))
    with pytest.raises(tomllib.TOMLDecodeError):
        figure_corners("model.jitter_rms_ps", garbled)


def test_cpu_by_group_sums_each_group_and_keeps_strays():
    cpu = {"pump_currents": 4.0, "pump_seed01": 7.0, "pump_seed02": 9.0, "band00": 20.0, "band15": 30.0,
           "probe00": 1.5, "header_cap": 0.5, "header_cap_lock": 0.25, "jitter_clean": 60.0, "odd_run": 2.0}
    groups = cpu_by_group(cpu)
    assert groups["pump seeds"] == {"pump_seed01": 7.0, "pump_seed02": 9.0}
    assert groups["ring bands"] == {"band00": 20.0, "band15": 30.0}
    assert groups["header capacitance"] == {"header_cap": 0.5}
    assert groups["jitter estimate"] == {"jitter_clean": 60.0, "header_cap_lock": 0.25}
    assert groups["odd_run"] == {"odd_run": 2.0}
    assert sorted(run for runs in groups.values() for run in runs) == sorted(cpu)


@pytest.mark.parametrize("bad", [float("nan"), -1.0, float("inf"), None, "3"])
def test_cpu_by_group_refuses_a_garbled_time(bad):
    with pytest.raises(ValueError):
        cpu_by_group({"band00": 3.0, "band01": bad})


@pytest.mark.parametrize("corner, estimated", [("tt", False), ("ss", True), ("ff", False)])
def test_jitter_by_source_is_printed_only_where_its_rows_are(monkeypatch, capsys, corner, estimated):
    calls = []
    session = SimpleNamespace(corner=Corner(corner, corner, 0.7, 25, {"fref": FREF, "wire_scale": 1}), cpu={})
    figures = {"jitter_rms_ps": 3.25, "jitter_ring_ps": 1.5, "jitter_resistors_ps": 2.5, "jitter_pump_ps": 0.5}
    monkeypatch.setattr(bench, "Session", lambda *args: session)
    monkeypatch.setattr(bench, "block_runs", lambda *args: (flat_currents(), CLAMP, ladder(), 14e-15))
    monkeypatch.setattr(bench, "model_rows", lambda *args: 0)
    monkeypatch.setattr(bench, "detector_gain", lambda *args: {"kpd_over_icp": 1.5})
    monkeypatch.setattr(bench.ring, "lock_figures", lambda *args: (4.0e9, 1.8e-3, 11e9))
    monkeypatch.setattr(bench, "supply_figures", lambda *args: {})
    monkeypatch.setattr(bench, "jitter_estimate", lambda *args: calls.append(args) or figures)
    assert bench.main() == 0
    output = capsys.readouterr()
    assert len(calls) == int(estimated)
    for line in ("jitter_rms_ps = 3.25", "jitter_ring_ps = 1.5", "jitter_resistors_ps = 2.5", "jitter_pump_ps = 0.5"):
        assert (line in output.out) == estimated
    assert ("jitter estimate not run at " + corner in output.err) != estimated


def test_a_failed_jitter_estimate_fails_the_bench(monkeypatch, capsys):
    session = SimpleNamespace(corner=Corner("ss", "ss", 0.7, 25, {"fref": FREF, "wire_scale": 1}), cpu={})
    monkeypatch.setattr(bench, "Session", lambda *args: session)
    monkeypatch.setattr(bench, "block_runs", lambda *args: (flat_currents(), CLAMP, ladder(), 14e-15))
    monkeypatch.setattr(bench, "model_rows", lambda *args: 0)
    monkeypatch.setattr(bench, "detector_gain", lambda *args: {"kpd_over_icp": 1.5})
    monkeypatch.setattr(bench.ring, "lock_figures", lambda *args: (4.0e9, 1.8e-3, 11e9))
    monkeypatch.setattr(bench, "supply_figures", lambda *args: {})

    def broken(*args):
        raise jitter.JitterError("no ring edges")

    monkeypatch.setattr(bench, "jitter_estimate", broken)
    assert bench.main() == 1
    output = capsys.readouterr()
    assert "jitter_" not in output.out
    assert "no ring edges" in output.err


def test_cpu_log_puts_the_dearest_group_first(monkeypatch, capsys):
    monkeypatch.setattr(bench, "cpu_seconds", lambda: 60.0)
    monkeypatch.setattr(bench, "total_seconds", lambda: 70.0)
    total = bench.log_cpu(SimpleNamespace(cpu={"clamp_voltages": 1.5, "band01": 30.0, "band00": 28.5}))
    assert total == 70.0
    assert capsys.readouterr().err.splitlines() == [
        "CPU ring bands: 58.5 s in 2 runs: band00 28.5, band01 30.0",
        "CPU clamp voltages: 1.5 s",
        "model bench CPU time 70 s, 60 s of it in ngspice and 10 s in Python"]
