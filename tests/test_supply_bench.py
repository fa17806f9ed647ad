import csv
import math
from types import SimpleNamespace

import numpy as np
import pytest

import benches.supply as bench
from jonspan import design, supply
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import ROOT, Corner, SimulationError

TONE = 100e6
VDD = 0.7
LOCK = SimpleNamespace(band=3, vlock=0.34323, kvco=-7.7458e9)


def clock(shift, frequency=4.01e9, start=0.0, stop=16e-9, step=0.5e-12, drift=0.0):
    """A clock from its top at time zero whose rising mid-swing crossings come late by shift(t) (s), with its
    frequency creeping up by drift (a fraction a second)."""
    time = np.arange(start, stop, step)
    phase = 2 * math.pi * frequency * (time - shift(time) + 0.5 * drift * time ** 2)
    return time, 0.5 * VDD + 0.5 * VDD * np.cos(phase)


def cosine(depth, tone=TONE):
    return lambda t: depth * np.cos(2 * math.pi * tone * t)


def flat(t):
    return 0 * t


def fit(shift, twin=None, **options):
    time, value = clock(shift, **options)
    return bench.edge_modulation(time, value, 0.5 * VDD, TONE, 5e-9, 1, twin)


def printed(out):
    return {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines())}


def twin_edges(**options):
    return crossings(*clock(flat, **options), 0.5 * VDD, "rise")


# Fit

@pytest.mark.parametrize("depth", [0.2e-12, -0.2e-12])
def test_a_known_cosine_and_its_sign(depth):
    found = fit(cosine(depth))
    assert found.cosine == pytest.approx(depth, rel=0.01)
    assert abs(found.sine) < 0.01 * abs(depth)
    assert found.peak_to_peak == pytest.approx(2 * abs(depth), rel=0.01)
    assert found.residual < 0.01 * abs(depth)
    assert found.edges == 44


def test_a_known_sine_is_told_from_a_cosine():
    found = fit(lambda t: 3e-12 * np.sin(2 * math.pi * TONE * t))
    assert found.sine == pytest.approx(3e-12, rel=0.01)
    assert abs(found.cosine) < 0.03e-12
    assert found.phasor == pytest.approx(complex(0, -3e-12), abs=0.03e-12)


def test_offset_and_frequency_go_into_the_line():
    found = fit(lambda t: 1e-12 * np.cos(2 * math.pi * TONE * t) + 40e-12, frequency=3.9e9)
    assert found.cosine == pytest.approx(1e-12, rel=0.01)
    assert found.period == pytest.approx(1 / 3.9e9, rel=1e-6)


@pytest.mark.parametrize("depth", [0.2e-12, -0.2e-12])
def test_the_twin_takes_out_a_drift_that_swamps_the_tone(depth):
    alone = fit(cosine(depth), drift=3e5)
    assert alone.residual > bench.RESIDUAL_SHARE * alone.amplitude
    found = fit(cosine(depth), twin_edges(drift=3e5), drift=3e5)
    assert found.cosine == pytest.approx(depth, rel=0.01)
    assert abs(found.sine) < 0.01 * abs(depth)
    assert found.residual < 0.01 * abs(depth)
    assert found.period == pytest.approx(1 / 4.01e9, rel=1e-3)


def test_a_twin_with_a_missed_edge_or_too_few_edges_fails():
    twin = twin_edges()
    with pytest.raises(MeasurementError, match="from its twin"):
        fit(cosine(0.2e-12), np.delete(twin, 30))
    with pytest.raises(MeasurementError, match="tone periods"):
        fit(cosine(0.2e-12), twin[:50])
    with pytest.raises(MeasurementError, match="finite"):
        fit(cosine(0.2e-12), np.where(np.arange(twin.size) == 40, np.nan, twin))


def test_a_missed_edge_fails():
    time, value = clock(flat)
    value = np.where((time > 12e-9) & (time < 12.3e-9), VDD, value)
    with pytest.raises(MeasurementError):
        bench.edge_modulation(time, value, 0.5 * VDD, TONE, 5e-9, 1)


def test_a_short_run_fails():
    time, value = clock(flat, stop=13e-9)
    with pytest.raises(MeasurementError, match="tone periods"):
        bench.edge_modulation(time, value, 0.5 * VDD, TONE, 5e-9, 1)


def test_a_flat_output_fails():
    time = np.arange(0, 16e-9, 1e-12)
    with pytest.raises(MeasurementError):
        bench.edge_modulation(time, np.full_like(time, VDD), 0.5 * VDD, TONE, 5e-9, 1)


@pytest.mark.parametrize("tone", [0.0, -1e8, float("nan")])
def test_a_bad_tone_fails(tone):
    time, value = clock(flat)
    with pytest.raises(MeasurementError):
        bench.edge_modulation(time, value, 0.5 * VDD, tone, 5e-9, 1)


# Files

def write_waves(path, time, lane, node=None):
    """A wrdata file of the ring node and the lane, as pushing.deck writes them."""
    node = lane if node is None else node
    np.savetxt(path, np.column_stack([time, node, time, lane]), fmt="%.9e")


def test_the_files_give_the_same_fit(tmp_path):
    time, value = clock(cosine(0.2e-12), step=1e-12, drift=3e5)
    write_waves(tmp_path / "tone.txt", time, value)
    write_waves(tmp_path / "flat.txt", *clock(flat, step=1e-12, drift=3e5))
    found = bench.read_modulation(tmp_path / "tone.txt", 0.5 * VDD, TONE, 5e-9, 1, tmp_path / "flat.txt")
    assert found.peak_to_peak == pytest.approx(0.4e-12, rel=0.01)


def test_a_missing_or_garbled_file_fails(tmp_path):
    time, value = clock(flat, step=1e-12)
    good = tmp_path / "good.txt"
    write_waves(good, time, value)
    with pytest.raises(SimulationError):
        bench.read_modulation(tmp_path / "none.txt", 0.5 * VDD, TONE, 5e-9, 1)
    with pytest.raises(SimulationError):
        bench.read_modulation(good, 0.5 * VDD, TONE, 5e-9, 1, tmp_path / "none.txt")

    garbled = tmp_path / "garbled.txt"
    text = good.read_text().splitlines()
    text[8000] = text[8000].replace("e", "x", 1)
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(SimulationError):
        bench.read_modulation(garbled, 0.5 * VDD, TONE, 5e-9, 1)
    with pytest.raises(SimulationError):
        bench.read_modulation(good, 0.5 * VDD, TONE, 5e-9, 1, garbled)

    cut = tmp_path / "cut.txt"
    cut.write_text(good.read_text()[:-30])
    with pytest.raises(SimulationError):
        bench.read_modulation(cut, 0.5 * VDD, TONE, 5e-9, 1)

    lane_alone = tmp_path / "lane.txt"
    np.savetxt(lane_alone, np.column_stack([time, value]), fmt="%.9e")
    with pytest.raises(SimulationError, match="not the ring node and the lane"):
        bench.read_modulation(lane_alone, 0.5 * VDD, TONE, 5e-9, 1)


# Runs

class FakeSession:
    """Runs that write a drifting lane, late by depth cos(2 pi tone t) when the deck carries a tone."""

    def __init__(self, folder, depth=0.2e-12, drift=3e5):
        self.corner = Corner("tt", "tt", VDD, 25, {"fref": 250e6, "wire_scale": 1, "res_scale": 1.0,
                                                   "cap_scale": 1.0})
        self.folder = folder
        self.netlist = ROOT / "circuits" / "loop_filter.sp"
        self.depth = depth
        self.drift = drift
        self.cpu = {}
        self.decks = []

    def path(self, name):
        return self.folder / name

    def run(self, name, body, stop_time=None):
        self.decks.append((name, body, stop_time))
        self.cpu[name] = 1.0
        tone = float(body.split("sin({vdd} ")[1].split()[1].rstrip(")")) if "sin(" in body else None
        step = float(next(line for line in body.splitlines() if line.startswith("tran ")).split()[1])
        shift = flat if tone is None else cosine(self.depth, tone)
        time, value = clock(shift, stop=stop_time + 0.5e-9, step=step, drift=self.drift)
        write_waves(self.path(f"{name}.txt"), time, value)


def test_a_tone_runs_its_flat_twin_first_on_the_deck_of_the_supply_paths(tmp_path):
    session = FakeSession(tmp_path)
    found = bench.tone_run(session, "tone_100mhz", LOCK.band, LOCK.vlock, TONE, step=1e-12)
    assert found.cosine == pytest.approx(0.2e-12, rel=0.01)
    assert found.residual < 0.01 * found.amplitude

    (flat_name, flat_deck, flat_stop), (name, deck, stop) = session.decks
    assert (flat_name, name) == ("tone_100mhz_flat", "tone_100mhz")
    assert flat_stop == stop == pytest.approx(15e-9)
    lines = deck.splitlines()
    assert "Vsupply vdd 0 dc {vdd} sin({vdd} 0.001 1e+08)" in lines
    assert "Vsupply vdd 0 {vdd}" in flat_deck.splitlines()
    assert "Xfilter vcp vtune vdd loop_filter" in lines
    assert "Xring vtune vhdr band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 vdd 0 ring_vco" in lines
    assert "Xtapa0_0 lane0_ph0 0 0 0 spacing_monitor_tap" in lines
    assert ".ic v(vcp)=0.34323 v(vtune)=0.34323 v(xfilter.mid)=0.34323" in lines
    assert "Vband0 band0 vdd 0" in lines and "Vband2 band2 0 0" in lines
    assert not any(line.startswith(("Vtune", "Vring", "Xbias", "Xmonitor")) for line in lines)
    assert "tran 1e-12 1.5e-08" in lines
    assert "wrdata tone_100mhz.txt v(ph0) v(lane0_ph0)" in lines
    assert deck.replace("dc {vdd} sin({vdd} 0.001 1e+08)", "{vdd}").replace("tone_100mhz.txt", "x") == \
        flat_deck.replace("tone_100mhz_flat.txt", "x")


FILTER = """.subckt loop_filter vcp vtune vdd
C1 vcp vdd {4.642e-13*cap_scale}
R2 vcp mid {3352*res_scale}
C2 mid vdd {2.244e-11*cap_scale}
R3 vcp vtune {1.503e+04*res_scale}
C3 vtune vdd {8.819e-14*cap_scale}
Cw_vcp vcp vdd {wire_cap*wire_scale}
.ends loop_filter
"""


@pytest.mark.parametrize("current, expected", [(42.3e-6, 6.3986e6), (84.6e-6, 24.13e6)])
def test_the_worst_tone_takes_the_sizing_current_and_the_header_at_the_lock_point(tmp_path, monkeypatch, current,
                                                                                   expected):
    asked = []

    def header(session, band, vtune, name):
        asked.append((band, vtune, name))
        return 13.236e-15

    session = FakeSession(tmp_path)
    session.netlist = tmp_path / "cells.spice"
    session.netlist.write_text(FILTER)
    monkeypatch.setattr(bench.ring, "header_gate_capacitance", header)
    monkeypatch.setattr(bench.design, "sizing_current", lambda: current)
    tone, gate = bench.worst_tone(session, LOCK, 0.39e9, -24e-12)
    assert asked == [(3, 0.34323, "header_cap_lock")]
    assert gate == 13.236e-15
    assert tone == pytest.approx(expected, rel=2e-3)


def test_halving_reads_both_steps_with_and_without_the_twin(tmp_path, monkeypatch, capsys):
    session = FakeSession(tmp_path, depth=0.13e-12)
    assert bench.halving(session, LOCK) == 0
    out = printed(capsys.readouterr().out)
    assert [name for name, _, _ in session.decks] == ["halve_1ps_flat", "halve_1ps", "halve_2ps_flat", "halve_2ps"]
    assert out["halve_1ps_twin_pp_ps"] == pytest.approx(0.26, rel=0.01)
    assert out["halve_2ps_twin_pp_ps"] == pytest.approx(0.26, rel=0.01)
    assert out["halve_1ps_twin_residual_fs"] < 2.6
    assert out["halve_1ps_alone_residual_fs"] > 26


# Comparison

def test_the_model_phasor_comes_back_with_no_angle():
    shift = supply.edge_shift(0.4e9, 1e-3, TONE, 4.01e9, delay=-24e-12)
    found = fit(lambda t: (shift * np.exp(2j * math.pi * TONE * t)).real)
    check = bench.Check(1e-3, found, shift)
    assert check.ratio == pytest.approx(1.0, rel=0.01)
    assert abs(check.phase_deg) < 1.0
    assert check.clean
    flipped = bench.Check(1e-3, found, supply.edge_shift(-0.4e9, 1e-3, TONE, 4.01e9, delay=24e-12))
    assert abs(flipped.phase_deg) == pytest.approx(180.0, abs=1.0)


def test_the_model_is_the_open_loop_shift_with_the_buffers_delay():
    measured = bench.Modulation(1.6e-13, -2.4e-14, 1e-15, 40, 250e-12)
    check = bench.compare(measured, 0.4e9, -24e-12, 4e9, TONE, "100mhz", 1e-12)
    # 0.4 GHz/V and 1 mV at 100 MHz give 4 mrad, 0.159 ps at 4 GHz, beside 24 fs from the buffers in quadrature
    assert check.model == pytest.approx(complex(1.5915e-13, 2.4e-14), rel=1e-4)
    assert 2 * abs(check.model) == pytest.approx(0.32191e-12, rel=1e-4)
    assert (check.tone, check.tag, check.step) == (TONE, "100mhz", 1e-12)


def test_checks_write_each_step_and_the_delay(tmp_path):
    checks = [bench.Check(1e-3, bench.Modulation(1.6e-13, 0.0, 1e-15, 40, 250e-12), 1.6e-13 + 0j, TONE, "100mhz",
                          1e-12),
              bench.Check(1e-3, bench.Modulation(-2.6e-12, 0.0, 1e-14, 660, 250e-12), 2.65e-12 + 0j, 6e6, "worst",
                          2e-12)]
    bench.write_checks(tmp_path / "check.csv", "tt", LOCK, 4e9, 0.4e9, checks, delay=-24e-12)
    with open(tmp_path / "check.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    assert [(row["tone_hz"], row["step_s"], row["delay_s_per_v"]) for row in rows] == [
        ("1e+08", "1e-12", "-2.400000e-11"), ("6e+06", "2e-12", "-2.400000e-11")]
    assert float(rows[1]["phase_deg"]) == pytest.approx(180.0)
    with pytest.raises(MeasurementError):
        bench.write_checks(tmp_path / "other.csv", "tt", LOCK, 4e9, 0.4e9, checks, 2e-12)


# The bench

def measured(check_of):
    """Runs that read 1.1 times the model at 100 MHz and the model with its sign turned at the worst tone."""
    def tone_run(session, name, band, vtune, tone, step):
        session.cpu.update({name: 1.0, f"{name}_flat": 1.0})
        model = supply.edge_shift(0.4e9, 1e-3, tone, 4e9, delay=-24e-12)
        shift = check_of(tone) * model
        return bench.Modulation(shift.real, -shift.imag, 0.02 * abs(shift), 40, 250e-12)
    return tone_run


def run_main(monkeypatch, tmp_path, tone_run):
    session = FakeSession(tmp_path)
    session.cpu.update(supply_step=1.0, supply_step_flat=1.0)
    asked = []

    def step_run(session, band, vtune):
        asked.append((band, vtune))
        return 0.4e9, -24e-12, 4e9

    monkeypatch.setattr(bench, "Session", lambda *args: session)
    monkeypatch.setattr(bench, "lock_point", lambda session: LOCK)
    monkeypatch.setattr(bench.pushing, "step_run", step_run)
    monkeypatch.setattr(bench, "worst_tone", lambda session, found, push, delay: (6e6, 13.2e-15))
    monkeypatch.setattr(bench, "tone_run", tone_run)
    status = bench.main([])
    assert asked == [(3, 0.34323)]
    return status


def test_the_bench_checks_both_tones(monkeypatch, capsys, tmp_path):
    assert run_main(monkeypatch, tmp_path, measured(lambda tone: 1.1 if tone == TONE else -1.0)) == 0
    out = printed(capsys.readouterr().out)
    assert out["worst_tone_mhz"] == 6.0
    assert out["delay_ps_per_v"] == -24.0
    assert out["measured_100mhz_pp_ps_per_mv"] == 0.3541
    assert out["model_100mhz_pp_ps_per_mv"] == 0.3219
    assert out["ratio_100mhz"] == 1.1
    assert out["phase_100mhz_deg"] == 0.0
    assert out["model_worst_pp_ps_per_mv"] == 5.3054
    assert out["ratio_worst"] == 1.0
    assert abs(out["phase_worst_deg"]) == 180.0
    assert (out["step_100mhz_ps"], out["step_worst_ps"]) == (1, 2)
    rows = (tmp_path / "check.csv").read_text().splitlines()
    assert rows[0].split(",") == list(bench.CHECK_COLUMNS)
    assert len(rows) == 3


def test_a_poor_fit_fails_the_bench(monkeypatch, capsys, tmp_path):
    def noisy(session, name, band, vtune, tone, step):
        session.cpu.update({name: 1.0, f"{name}_flat": 1.0})
        return bench.Modulation(1e-13, 0.0, 0.2e-13 if "worst" in name else 1e-16, 40, 250e-12)

    assert run_main(monkeypatch, tmp_path, noisy) == 1
    captured = capsys.readouterr()
    assert "at worst" in captured.err
    assert "ratio" not in captured.out
    assert not (tmp_path / "check.csv").exists()


def test_a_failed_run_fails_the_bench(monkeypatch, capsys, tmp_path):
    def broken(*args, **options):
        raise SimulationError("tone_100mhz: ngspice failed")

    assert run_main(monkeypatch, tmp_path, broken) == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err
    assert "ratio" not in captured.out
    assert not (tmp_path / "check.csv").exists()
