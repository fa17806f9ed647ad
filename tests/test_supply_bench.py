import math
from types import SimpleNamespace

import numpy as np
import pytest

import benches.supply as bench
from jonspan import supply
from jonspan.measure import MeasurementError
from jonspan.spice import Corner, SimulationError

TONE = 100e6
VDD = 0.7


def clock(shift, frequency=4.01e9, start=0.0, stop=35e-9, step=0.5e-12, drift=0.0):
    """A sine clock whose rising mid-swing crossings come late by shift(t) (s), with its frequency creeping up
    by drift (a fraction a second)."""
    time = np.arange(start, stop, step)
    phase = 2 * math.pi * frequency * (time - shift(time) + 0.5 * drift * time ** 2)
    return time, 0.5 * VDD + 0.5 * VDD * np.sin(phase)


def fit(shift, **options):
    time, value = clock(shift, **options)
    return bench.edge_modulation(time, value, 0.5 * VDD, TONE, 5e-9, 3)


@pytest.mark.parametrize("depth", [2e-12, -2e-12])
def test_a_known_cosine_and_its_sign(depth):
    found = fit(lambda t: depth * np.cos(2 * math.pi * TONE * t))
    assert found.cosine == pytest.approx(depth, rel=0.01)
    assert abs(found.sine) < 0.01 * abs(depth)
    assert found.peak_to_peak == pytest.approx(2 * abs(depth), rel=0.01)
    assert found.residual < 0.01 * abs(depth)


def test_a_known_sine_is_told_from_a_cosine():
    found = fit(lambda t: 3e-12 * np.sin(2 * math.pi * TONE * t))
    assert found.sine == pytest.approx(3e-12, rel=0.01)
    assert abs(found.cosine) < 0.03e-12
    assert found.phasor == pytest.approx(complex(0, -3e-12), abs=0.03e-12)


def test_offset_and_frequency_go_into_the_line():
    found = fit(lambda t: 1e-12 * np.cos(2 * math.pi * TONE * t) + 40e-12, frequency=3.9e9)
    assert found.cosine == pytest.approx(1e-12, rel=0.01)
    assert found.period == pytest.approx(1 / 3.9e9, rel=1e-6)


def test_the_model_phasor_comes_back_with_no_angle():
    shift = supply.edge_shift(11e9, 1e-3, TONE, 4.01e9)
    found = fit(lambda t: (shift * np.exp(2j * math.pi * TONE * t)).real)
    check = bench.Check(1e-3, found, shift)
    assert check.ratio == pytest.approx(1.0, rel=0.01)
    assert abs(check.phase_deg) < 1.0
    assert check.clean
    flipped = bench.Check(1e-3, found, supply.edge_shift(-11e9, 1e-3, TONE, 4.01e9))
    assert abs(flipped.phase_deg) == pytest.approx(180.0, abs=1.0)


def test_a_drifting_ring_leaves_a_residual_that_flags_the_fit():
    clean = fit(lambda t: 4e-12 * np.cos(2 * math.pi * TONE * t))
    drifting = fit(lambda t: 4e-12 * np.cos(2 * math.pi * TONE * t), drift=1e5)
    assert bench.Check(1e-3, clean, 4e-12).clean
    assert not bench.Check(1e-3, drifting, 4e-12).clean
    assert drifting.residual > 0.1 * drifting.amplitude


def test_a_missed_edge_fails():
    time, value = clock(lambda t: 0 * t)
    value = np.where((time > 12e-9) & (time < 12.3e-9), VDD, value)
    with pytest.raises(MeasurementError):
        bench.edge_modulation(time, value, 0.5 * VDD, TONE, 5e-9, 3)


def test_a_short_run_fails():
    time, value = clock(lambda t: 0 * t, stop=20e-9)
    with pytest.raises(MeasurementError):
        bench.edge_modulation(time, value, 0.5 * VDD, TONE, 5e-9, 3)


def test_a_flat_output_fails():
    time = np.arange(0, 35e-9, 1e-12)
    with pytest.raises(MeasurementError):
        bench.edge_modulation(time, np.full_like(time, VDD), 0.5 * VDD, TONE, 5e-9, 3)


@pytest.mark.parametrize("tone", [0.0, -1e8, float("nan")])
def test_a_bad_tone_fails(tone):
    time, value = clock(lambda t: 0 * t)
    with pytest.raises(MeasurementError):
        bench.edge_modulation(time, value, 0.5 * VDD, tone, 5e-9, 3)


def write_waves(path, time, *columns):
    with open(path, "w") as handle:
        for index, moment in enumerate(time):
            handle.write(" ".join(f"{moment:.9e} {column[index]:.9e}" for column in columns) + "\n")


def test_the_file_gives_the_same_fit(tmp_path):
    time, value = clock(lambda t: 2e-12 * np.cos(2 * math.pi * TONE * t), step=1e-12)
    path = tmp_path / "tone.txt"
    write_waves(path, time, value)
    found = bench.read_modulation(path, 0.5 * VDD, TONE, 5e-9, 3)
    assert found.peak_to_peak == pytest.approx(4e-12, rel=0.01)


def test_a_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        bench.read_modulation(tmp_path / "none.txt", 0.5 * VDD, TONE, 5e-9, 3)
    time, value = clock(lambda t: 0 * t, step=1e-12)
    garbled = tmp_path / "garbled.txt"
    write_waves(garbled, time, value)
    text = garbled.read_text().splitlines()
    text[20000] = text[20000].replace("e", "x", 1)
    garbled.write_text("\n".join(text) + "\n")
    with pytest.raises(SimulationError):
        bench.read_modulation(garbled, 0.5 * VDD, TONE, 5e-9, 3)
    cut = tmp_path / "cut.txt"
    write_waves(cut, time, value)
    cut.write_text(cut.read_text()[:-30])
    with pytest.raises(SimulationError):
        bench.read_modulation(cut, 0.5 * VDD, TONE, 5e-9, 3)
    two = tmp_path / "two.txt"
    write_waves(two, time, value, value)
    with pytest.raises(SimulationError):
        bench.read_modulation(two, 0.5 * VDD, TONE, 5e-9, 3)


def test_the_deck_puts_the_tone_on_every_supply_and_the_high_band_bits_only():
    deck = bench.tone_deck(5, 0.30971, 1e-3, 2e-12, 35e-9, "tone.txt")
    lines = deck.splitlines()
    tone = "sin({vdd} 0.001 1e+08)"
    assert f"Vsupply vdd 0 dc {{vdd}} {tone}" in lines
    assert f"Vring vdd_ring 0 dc {{vdd}} {tone}" in lines
    assert f"Vband0 band0 0 dc {{vdd}} {tone}" in lines
    assert "Vband1 band1 0 0" in lines
    assert f"Vband2 band2 0 dc {{vdd}} {tone}" in lines
    assert "Vband3 band3 0 0" in lines
    assert "Vtune vtune 0 0.30971" in lines
    assert "{lane_load+wire_cap*wire_scale}" in deck
    assert "tran 2e-12 3.5e-08" in lines
    assert "wrdata tone.txt v(lane0_ph0)" in lines


def measured(depth):
    return bench.Modulation(cosine=depth, sine=0.0, residual=0.02 * depth, edges=120, period=250e-12)


def fake_session(tmp_path):
    return SimpleNamespace(corner=Corner("tt", "tt", VDD, 25, {"fref": 250e6, "wire_scale": 1}), cpu={"lock": 1.0},
                           path=lambda name: tmp_path / name)


def run_main(monkeypatch, tmp_path, residual_share):
    session = fake_session(tmp_path)
    runs = []

    def tone_run(session, name, band, vtune, amplitude, **options):
        runs.append((name, amplitude))
        result = measured(amplitude * 4.4e-9)
        return bench.Modulation(result.cosine, 0.0, residual_share * result.cosine, 120, 250e-12)

    monkeypatch.setattr(bench, "Session", lambda *args: session)
    monkeypatch.setattr(bench, "lock_point", lambda session: SimpleNamespace(band=4, vlock=0.31, kvco=-6.4e9))
    monkeypatch.setattr(bench.ring, "lock_figures", lambda *args: (4.0e9, 1.8e-3, 11e9))
    monkeypatch.setattr(bench, "tone_run", tone_run)
    return bench.main([]), runs


def test_a_clean_fit_runs_the_one_tone(monkeypatch, capsys, tmp_path):
    status, runs = run_main(monkeypatch, tmp_path, 0.05)
    assert status == 0
    assert runs == [("tone", 1e-3)]
    out = capsys.readouterr().out
    assert "measured_1mv_pp_ps_per_mv = 8.8000" in out
    assert "model_1mv_pp_ps_per_mv = 8.7535" in out
    assert "ratio_1mv = 1.0053" in out
    assert "4mv" not in out
    rows = (tmp_path / "check.csv").read_text().splitlines()
    assert rows[0].split(",") == list(bench.CHECK_COLUMNS)
    assert len(rows) == 2


def test_a_poor_fit_runs_at_4_mv_as_well(monkeypatch, capsys, tmp_path):
    status, runs = run_main(monkeypatch, tmp_path, 0.2)
    assert status == 0
    assert runs == [("tone", 1e-3), ("tone_larger", 4e-3)]
    captured = capsys.readouterr()
    assert "measured_1mv_pp_ps_per_mv = 8.8000" in captured.out
    assert "measured_4mv_pp_ps_per_mv = 8.8000" in captured.out
    assert "runs again at 4 mV" in captured.err
    assert len((tmp_path / "check.csv").read_text().splitlines()) == 3


def test_a_failed_run_fails_the_bench(monkeypatch, capsys, tmp_path):
    session = fake_session(tmp_path)
    monkeypatch.setattr(bench, "Session", lambda *args: session)
    monkeypatch.setattr(bench, "lock_point", lambda session: SimpleNamespace(band=4, vlock=0.31, kvco=-6.4e9))
    monkeypatch.setattr(bench.ring, "lock_figures", lambda *args: (4.0e9, 1.8e-3, 11e9))

    def broken(*args, **options):
        raise SimulationError("tone: ngspice failed")

    monkeypatch.setattr(bench, "tone_run", broken)
    assert bench.main([]) == 1
    captured = capsys.readouterr()
    assert "ngspice failed" in captured.err
    assert "ratio" not in captured.out
    assert not (tmp_path / "check.csv").exists()
