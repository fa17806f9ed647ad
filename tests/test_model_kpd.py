import math
from concurrent.futures import Future
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

import benches.model as bench
from jonspan import design, jitter, model
from jonspan.filter import Filter, open_loop
from jonspan.lockpoint import RingCurves
from jonspan.measure import MeasurementError
from jonspan.spice import ROOT, Corner

FREF = 250e6
CLAMP = (0.22, 0.30, 0.38)
# a third-order filter near the design's, C3 with a header gate
PARTS = Filter(c1=0.44e-12, c2=13.2e-12, r2=4.53e3, c3=0.097e-12, r3=19.8e3)
DELAY = 0.5 / FREF


def ladder(top=7.0e9, step=0.09, kvco=-4.0e9):
    return {band: [top / (1 + step) ** band + kvco * (v - 0.30) for v in design.VTUNE_POINTS] for band in range(16)}


def flat_currents():
    return {(code, v): (value, value) for code in range(16) for v in design.VTUNE_POINTS
            for value in [design.SIZED.icp * design.TRIM_RATIOS[code]]}


def impedance(frequency):
    """vtune over a current into vcp, from the filter's two nodal equations."""
    s = 2j * math.pi * frequency
    p = PARTS
    branch = 1 / (p.r2 + 1 / (s * p.c2))
    matrix = np.array([[s * p.c1 + branch + 1 / p.r3, -1 / p.r3], [-1 / p.r3, 1 / p.r3 + s * p.c3]])
    return np.linalg.solve(matrix, np.array([1.0, 0.0]))[1]


def expected_crossover(kpd, kvco, n):
    """|Kpd KVCO Z / (N s)| = 1 by bisection in log frequency, and 180 degrees plus the phase of G there."""
    def magnitude(frequency):
        return kpd * kvco * abs(impedance(frequency)) / (n * 2 * math.pi * frequency)

    low, high = 1e5, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    fc = math.sqrt(low * high)
    phase = np.angle(impedance(fc)) - math.pi / 2 - 2 * math.pi * fc * DELAY
    return fc, 180 + math.degrees(phase)


def point(up=40e-6, down=40e-6, kvco=4.0e9, n=16):
    return dict(up=up, down=down, kvco=kvco, n=n)


# Bandwidth and margin with Kpd

def test_bandwidth_follows_the_gain_in_lock():
    found, margins = bench.loop_bandwidths([point()], PARTS, FREF, 1.5)
    fc, margin = expected_crossover(1.5 * 40e-6, 4.0e9, 16)
    assert found == pytest.approx([fc, fc], rel=1e-6)
    assert margins == pytest.approx([margin, margin], abs=1e-4)

    # a lost ratio, a factor of 2 or the ratio upside down each land well away
    for wrong in (1.0, 2.0 * 1.5, 1 / 1.5):
        assert abs(expected_crossover(wrong * 40e-6, 4.0e9, 16)[0] / fc - 1) > 0.1


def test_more_gain_moves_the_crossover_up_as_the_filter_says():
    ideal, _ = bench.loop_bandwidths([point()], PARTS, FREF, 1.0)
    steep, _ = bench.loop_bandwidths([point()], PARTS, FREF, 1.5)
    assert steep[0] > ideal[0]

    # at the old crossover the open loop is 1.5 times its old magnitude
    fc = ideal[0]
    assert 40e-6 * 4.0e9 * abs(impedance(fc)) / (16 * 2 * math.pi * fc) == pytest.approx(1.0, rel=1e-6)
    assert abs(open_loop(PARTS, 60e-6, 4.0e9, 16, fc, DELAY)) == pytest.approx(1.5, rel=1e-6)
    assert steep[0] == pytest.approx(expected_crossover(60e-6, 4.0e9, 16)[0], rel=1e-6)


def test_each_side_takes_its_own_current_times_the_ratio():
    found, _ = bench.loop_bandwidths([point(up=36e-6, down=44e-6, n=12)], PARTS, FREF, 1.6)
    assert found[0] == pytest.approx(expected_crossover(1.6 * 36e-6, 4.0e9, 12)[0], rel=1e-6)
    assert found[1] == pytest.approx(expected_crossover(1.6 * 44e-6, 4.0e9, 12)[0], rel=1e-6)


@pytest.mark.parametrize("bad", [None, float("nan"), float("inf"), 0.0, -1.5, True, "1.5"])
def test_a_missing_or_garbled_ratio_fails(bad):
    with pytest.raises(MeasurementError):
        bench.loop_bandwidths([point()], PARTS, FREF, bad)
    with pytest.raises(MeasurementError):
        bench.gain_ratio(bad)


# Kpd from the detector's transfer

def transfer(kpd=60e-6, zero=3.1e-12, offsets=(2e-12,), bend=0.0):
    """Charges out of vcp at +-offsets about zero, with a slope of kpd there and bend C of curvature."""
    about = np.array(sorted([-x for x in offsets] + list(offsets)))
    return {"zero": zero, "offsets": about, "charges": kpd * about + bend * np.sign(about) * (about / 1e-12) ** 2}


def test_kpd_is_the_slope_at_two_picoseconds_over_icp():
    found = bench.gain_in_lock(transfer(kpd=60e-6), 40e-6)
    assert found["kpd"] == pytest.approx(60e-6, rel=1e-12)
    assert found["icp"] == 40e-6
    assert found["kpd_over_icp"] == pytest.approx(1.5, rel=1e-12)
    assert found["zero"] == pytest.approx(3.1e-12)


def test_kpd_picks_the_two_picosecond_charges_among_others():
    run = transfer(kpd=50e-6, offsets=(2e-12, 5e-12, 10e-12), bend=1e-17)
    charges = dict(zip(np.round(run["offsets"] * 1e12), run["charges"]))
    expected = (charges[2.0] - charges[-2.0]) / 4e-12
    assert expected != pytest.approx(50e-6, rel=1e-3)
    found = bench.gain_in_lock(run, 45e-6)
    assert found["kpd"] == pytest.approx(expected, rel=1e-12)
    assert found["kpd_over_icp"] == pytest.approx(expected / 45e-6, rel=1e-12)


@pytest.mark.parametrize("broken", ["none", "empty", "no_charges", "no_two", "nan", "negative"])
def test_a_missing_or_non_finite_kpd_fails(broken):
    run = transfer()
    if broken == "none":
        run = None
    elif broken == "empty":
        run = {}
    elif broken == "no_charges":
        del run["charges"]
    elif broken == "no_two":
        run = transfer(offsets=(5e-12,))
    elif broken == "nan":
        run["charges"][0] = np.nan
    else:
        run["charges"] = -run["charges"]
    with pytest.raises(MeasurementError):
        bench.gain_in_lock(run, 40e-6)


@pytest.mark.parametrize("icp", [float("nan"), 0.0, None])
def test_kpd_needs_a_pump_current(icp):
    with pytest.raises(MeasurementError):
        bench.gain_in_lock(transfer(), icp)


def test_detector_gain_runs_at_the_lock_points_trim_and_vtune(monkeypatch):
    calls = []

    def charge(offset):
        # zero charge at +1.3 ps, 66 uA there, and a bend that moves the interpolated zero off it
        x = offset - 1.3e-12
        return 66e-6 * x - 5e-6 * x * abs(x) / 1e-12

    def fake_charges(session, offsets, code, vcp, step, name):
        calls.append(dict(offsets=list(offsets), code=code, vcp=vcp, step=step, name=name))
        return np.array([charge(offset) for offset in offsets])

    monkeypatch.setattr(bench.pump, "offset_charges", fake_charges)
    currents = flat_currents()
    found = SimpleNamespace(trim=5, vlock=0.3117)
    result = bench.detector_gain("session", found, currents)

    search, about = calls
    assert (search["code"], search["vcp"], about["code"], about["vcp"]) == (5, 0.3117, 5, 0.3117)
    assert search["offsets"] == list(bench.pump.ZERO_SEARCH_OFFSETS)
    assert (search["step"], search["name"]) == (bench.KPD_SEARCH_STEP, "kpd_zero")
    assert (about["step"], about["name"]) == (bench.KPD_STEP, "kpd")
    zero = bench.pump.zero_charge_offset(bench.pump.ZERO_SEARCH_OFFSETS, [charge(x) for x in search["offsets"]])
    assert about["offsets"] == pytest.approx([zero - 2e-12, zero + 2e-12], abs=1e-18)
    expected = (charge(zero + 2e-12) - charge(zero - 2e-12)) / 4e-12
    icp = bench.current_at(currents, 5, 0.3117)
    assert result["kpd"] == pytest.approx(expected, rel=1e-9)
    assert result["icp"] == pytest.approx(icp)
    assert result["kpd_over_icp"] == pytest.approx(expected / icp, rel=1e-9)


def test_detector_runs_are_a_cpu_group_of_their_own():
    runs = {"kpd_zero_preset": 1.0, "kpd_zero": 50.0, "kpd_preset": 1.0, "kpd": 40.0, "pump_currents": 3.0}
    groups = bench.cpu_by_group(runs)
    assert groups["detector gain"] == {name: runs[name] for name in runs if name.startswith("kpd")}


# The event model and the jitter estimate with Kpd

def test_event_model_pulses_carry_the_gain_in_lock():
    steep = model.PhaseLoop(PARTS, 40e-6, 30e-6, -4e9, 4e9, 0.25, 16, FREF, kpd_over_icp=1.5)
    assert steep.current(1) == pytest.approx(-60e-6)
    assert steep.current(-1) == pytest.approx(45e-6)
    same = model.PhaseLoop(PARTS, 60e-6, 45e-6, -4e9, 4e9, 0.25, 16, FREF)
    assert model.phase_step(steep, 0.25, 30e-12, 6) == pytest.approx(model.phase_step(same, 0.25, 30e-12, 6),
                                                                     abs=1e-18)


@pytest.mark.parametrize("bad", [None, float("nan"), 0.0, -1.0])
def test_event_model_refuses_a_garbled_ratio(bad):
    with pytest.raises(model.ModelError):
        model.PhaseLoop(PARTS, 40e-6, 40e-6, -4e9, 4e9, 0.25, 16, FREF, kpd_over_icp=bad)


def test_lock_time_builds_the_loop_with_the_ratio(monkeypatch):
    loops = []
    monkeypatch.setattr(bench.model, "acquisition_cycles", lambda loop, *args, **kwargs: loops.append(loop) or 200)
    curves = RingCurves(frequencies=ladder())
    found = [p for p in bench.lock_points(curves, flat_currents(), CLAMP, FREF) if p["n"] == 16][0]
    total, acquisition = bench.lock_time(found, PARTS, curves, CLAMP, FREF, 1.6)
    assert (total, acquisition) == (found["cycles"] + 200, 200)
    assert loops and all(loop.kpd_up == pytest.approx(1.6 * found["up"]) for loop in loops)
    assert all(loop.kpd_down == pytest.approx(1.6 * found["down"]) for loop in loops)
    with pytest.raises(MeasurementError):
        bench.lock_time(found, PARTS, curves, CLAMP, FREF, float("nan"))


def test_jitter_loop_takes_kpd():
    lock = jitter.Lock(band=6, vtune=0.27, n=16, parts=PARTS, icp=40e-6, kvco=-4.8e9, kpd_over_icp=1.5)
    assert lock.kpd == pytest.approx(60e-6)
    frequency = np.array([1e3, 1e9])
    spectra = jitter.loop_spectra(frequency, np.ones(2), PARTS, lock.kpd, lock.kvco, lock.n, DELAY,
                                  np.full(2, 1e-22), 300)
    # in band the output phase follows a pump current as 2 pi N / Kpd
    assert spectra["pump"][0] == pytest.approx((2 * math.pi * 16 / 60e-6) ** 2 * 1e-22, rel=0.01)
    for bad in (float("nan"), None, 0.0):
        with pytest.raises(jitter.JitterError):
            jitter.Lock(band=6, vtune=0.27, n=16, parts=PARTS, icp=40e-6, kvco=-4.8e9, kpd_over_icp=bad)


def test_jitter_estimate_hands_kpd_to_the_loop(monkeypatch, tmp_path):
    taken = []
    original = jitter.loop_spectra
    monkeypatch.setattr(jitter, "loop_spectra", lambda *args: taken.append(args[3]) or original(*args))
    monkeypatch.setattr(jitter, "pump_noise", lambda session, lock: (1e-22, 1e-16))
    free = SimpleNamespace(density=lambda f: 1e3 / np.asarray(f) ** 2, white=1e3, flicker=0.0, linearity=0.01,
                           bias_density=lambda f: np.zeros_like(np.asarray(f, dtype=float)))
    monkeypatch.setattr(jitter, "ring_noise", lambda session, lock, log=None: free)
    session = SimpleNamespace(corner=Corner("ss", "ss", 0.7, 25, {}), cpu={}, path=lambda name: tmp_path / name)
    lock = jitter.Lock(band=6, vtune=0.27, n=16, parts=PARTS, icp=40e-6, kvco=-4.8e9, reset_pulse=30e-12,
                       kpd_over_icp=1.55)
    figures = jitter.estimate(session, lock)
    assert taken == [pytest.approx(1.55 * 40e-6)]
    assert math.isfinite(figures["jitter_rms_ps"])


# The rows

def future(value):
    done = Future()
    done.set_result(value)
    return done


def rows(monkeypatch, capsys, ratio):
    """model_rows on a straight ladder and flat currents with a given Kpd over Icp, the figures it prints and
    the ratios that lock_time was given."""
    ratios = []
    monkeypatch.setattr(bench.pump, "currents_over_seeds", lambda session, seeds, codes, points:
                        {seed: flat_currents() for seed in seeds})
    monkeypatch.setattr(bench, "lock_time", lambda point, parts, curves, clamp, fref, kpd_over_icp:
                        ratios.append(kpd_over_icp) or (1000, 200))
    session = SimpleNamespace(
        corner=Corner("tt", "tt", 0.7, 25, {"fref": FREF, "res_scale": 1.0, "cap_scale": 1.0, "mismatch_seeds": 2}),
        cpu={}, netlist=Path(ROOT / "circuits" / "loop_filter.sp"))
    gain = future(dict(kpd=ratio * 40e-6, icp=40e-6, kpd_over_icp=ratio, zero=2.5e-12))
    curves = RingCurves(frequencies=ladder())
    assert bench.model_rows(session, list(design.VTUNE_POINTS), flat_currents(), CLAMP, curves, 14e-15, gain) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    return {name: float(value) for name, value in printed.items()}, ratios


def test_rows_take_kpd_for_bandwidth_and_icp_for_the_loop_gain(monkeypatch, capsys):
    ideal, _ = rows(monkeypatch, capsys, 1.0)
    steep, ratios = rows(monkeypatch, capsys, 1.5)
    assert set(ratios) == {1.5}
    assert steep["kpd_ua"] == pytest.approx(60.0)
    assert steep["icp_at_kpd_ua"] == pytest.approx(40.0)
    assert steep["kpd_over_icp"] == pytest.approx(1.5)
    assert steep["bandwidth_min_mhz"] > 1.2 * ideal["bandwidth_min_mhz"]
    assert steep["phase_margin_min_deg"] != ideal["phase_margin_min_deg"]
    for name in ideal:
        if name.startswith(("loop_gain", "icp_code", "icp_reset", "icp_trim")):
            assert steep[name] == ideal[name], name


def test_rows_fail_when_kpd_failed(monkeypatch, capsys):
    monkeypatch.setattr(bench.pump, "currents_over_seeds", lambda session, seeds, codes, points:
                        {seed: flat_currents() for seed in seeds})
    session = SimpleNamespace(
        corner=Corner("tt", "tt", 0.7, 25, {"fref": FREF, "res_scale": 1.0, "cap_scale": 1.0, "mismatch_seeds": 2}),
        cpu={}, netlist=Path(ROOT / "circuits" / "loop_filter.sp"))
    failed = Future()
    failed.set_exception(MeasurementError("no single charge at +2 ps"))
    curves = RingCurves(frequencies=ladder())
    assert bench.model_rows(session, list(design.VTUNE_POINTS), flat_currents(), CLAMP, curves, 14e-15, failed) == 1
    output = capsys.readouterr()
    assert "bandwidth" not in output.out and "kpd" not in output.out
    assert "no single charge at +2 ps" in output.err


def test_main_measures_kpd_at_the_lock_point_and_hands_it_on(monkeypatch):
    seen = {}
    session = SimpleNamespace(corner=Corner("ss", "ss", 0.7, 25, {"fref": FREF, "wire_scale": 1}), cpu={})
    monkeypatch.setattr(bench, "Session", lambda *args: session)
    monkeypatch.setattr(bench, "block_runs", lambda *args: (flat_currents(), CLAMP, ladder(), 14e-15))
    monkeypatch.setattr(bench, "detector_gain", lambda session, found, currents: seen.setdefault("found", found)
                        and {"kpd_over_icp": 1.5})
    monkeypatch.setattr(bench, "model_rows", lambda *args: seen.setdefault("rows", args[-1].result()) and 0)
    monkeypatch.setattr(bench, "jitter_estimate", lambda session, found, currents, gain:
                        seen.setdefault("jitter", (found, gain.result())) and {"jitter_rms_ps": 3.0})
    monkeypatch.setattr(bench.ring, "lock_figures", lambda *args: (4.0e9, 1.8e-3, 11e9))
    monkeypatch.setattr(bench, "supply_figures", lambda *args: {})
    assert bench.main() == 0
    curves = RingCurves(frequencies=ladder(), points=sorted({round(v, 4) for v in design.VTUNE_POINTS}))
    expected = bench.lockpoint.find(curves, design.LOCK_N, FREF, CLAMP)
    assert (seen["found"].trim, seen["found"].vlock) == (expected.trim, pytest.approx(expected.vlock))
    assert seen["rows"] == {"kpd_over_icp": 1.5}
    assert seen["jitter"] == (seen["found"], {"kpd_over_icp": 1.5})
