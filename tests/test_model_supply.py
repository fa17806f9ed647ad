import csv
from concurrent.futures import Future
from types import SimpleNamespace

import pytest

import benches.model as bench
from jonspan import design, supply
from jonspan.sizing import filter_from_netlist
from jonspan.spice import ROOT, Corner, SimulationError

FREF = 250e6
FOUND = SimpleNamespace(band=4, trim=2, vlock=0.3097, kvco=-6.4e9)
NETLIST = ROOT / "circuits" / "loop_filter.sp"
CLAMP = (0.22, 0.30, 0.38)


def ladder():
    return {band: [7.0e9 / 1.09 ** band - 4.0e9 * (v - 0.30) for v in design.VTUNE_POINTS] for band in range(16)}


def currents():
    return {(code, v): (40e-6 * design.TRIM_RATIOS[code],) * 2 for code in range(16) for v in design.VTUNE_POINTS}


def done(value):
    future = Future()
    future.set_result(value)
    return future


def failed(error):
    future = Future()
    future.set_exception(error)
    return future


def session(tmp_path, name="tt", res_scale=1.0, cap_scale=1.0):
    corner = Corner(name, name, 0.7, 25, {"fref": FREF, "wire_scale": 1, "res_scale": res_scale,
                                          "cap_scale": cap_scale})
    return SimpleNamespace(corner=corner, netlist=NETLIST, cpu={"supply_step": 3.0, "supply_step_flat": 3.0}, path=lambda file: tmp_path / file)


def test_supply_figures_at_a_known_pushing(tmp_path):
    figures = bench.supply_figures(session(tmp_path), FOUND, done({"kpd": 58e-6}), done((11e9, 0.0, 4.0e9)),
                                   14e-15)
    assert figures["supply_pushing_ghz_per_v"] == pytest.approx(11.0)
    assert set(figures) == {"supply_pushing_ghz_per_v", "supply_delay_ps_per_v", "supply_dj_1mhz_ps",
                            "supply_dj_10mhz_ps", "supply_dj_100mhz_ps", "supply_dj_1ghz_ps", "supply_dj_worst_ps",
                            "supply_dj_worst_tone_mhz", "supply_step_ps"}
    assert figures["supply_dj_worst_ps"] >= max(figures[f"supply_dj_{name}_ps"] for name in ("1mhz", "10mhz"))

    # far above the loop's bandwidth the closed loop gives the open-loop 11 GHz/V * 1 mV / (pi fm 4 GHz),
    # times the error transfer that is still a few percent above one at 100 MHz
    loop = supply.Loop(parts=filter_from_netlist(NETLIST.read_text(), 1.0, 1.0, 14e-15), kpd=58e-6, kvco=-6.4e9,
                       n=16, fref=FREF)
    assert figures["supply_dj_1ghz_ps"] == pytest.approx(0.87535, rel=0.02)
    assert figures["supply_dj_100mhz_ps"] == pytest.approx(8.7535 * abs(loop.error_transfer(100e6)), rel=1e-3)
    assert abs(loop.error_transfer(100e6)) == pytest.approx(1.0, abs=0.05)
    assert figures["supply_dj_1mhz_ps"] < 0.1 * 875.35

    rows = list(csv.DictReader(open(tmp_path / "supply.csv")))
    assert [float(row["tone_hz"]) for row in rows[:-1]] == [1e6, 10e6, 100e6, 1e9]
    assert [row["kind"] for row in rows] == ["tone"] * 4 + ["worst"]
    assert float(rows[-1]["tone_hz"]) == pytest.approx(figures["supply_dj_worst_tone_mhz"] * 1e6, rel=1e-5)
    assert list(rows[0]) == list(bench.SUPPLY_COLUMNS)
    parts = filter_from_netlist(NETLIST.read_text(), 1.0, 1.0, 14e-15)
    loop = supply.Loop(parts=parts, kpd=58e-6, kvco=-6.4e9, n=16, fref=FREF)
    for row in rows:
        assert row["corner"] == "tt" and int(row["trim"]) == 2 and int(row["band"]) == 4
        tone = float(row["tone_hz"])
        assert float(row["dj_closed_pp_s"]) == pytest.approx(supply.jitter_pp(11e9, 1e-3, tone, 4e9, loop), rel=1e-5)
        assert float(row["dj_open_pp_s"]) == pytest.approx(supply.jitter_pp(11e9, 1e-3, tone, 4e9), rel=1e-5)
        assert float(row["c3_f"]) == pytest.approx(parts.c3, rel=1e-5)


def test_the_corner_spread_reaches_the_filter(tmp_path):
    plain = bench.supply_figures(session(tmp_path), FOUND, done({"kpd": 58e-6}), done((11e9, 0.0, 4e9)), 14e-15)
    slow = bench.supply_figures(session(tmp_path, "ss", 1.2, 1.2), FOUND, done({"kpd": 58e-6}),
                                done((11e9, 0.0, 4e9)), 14e-15)
    assert slow["supply_dj_10mhz_ps"] != pytest.approx(plain["supply_dj_10mhz_ps"], rel=1e-3)
    row = next(csv.DictReader(open(tmp_path / "supply.csv")))
    assert row["corner"] == "ss"
    assert float(row["r2_ohm"]) == pytest.approx(1.2 * filter_from_netlist(NETLIST.read_text()).r2, rel=1e-5)


def test_a_failed_pushing_run_or_detector_raises(tmp_path):
    with pytest.raises(SimulationError):
        bench.supply_figures(session(tmp_path), FOUND, done({"kpd": 58e-6}),
                             failed(SimulationError("supply_step: ngspice failed")), 14e-15)
    with pytest.raises(SimulationError):
        bench.supply_figures(session(tmp_path), FOUND, failed(SimulationError("kpd: ngspice failed")),
                             done((11e9, 0.0, 4e9)), 14e-15)
    with pytest.raises(supply.SupplyError):
        bench.supply_figures(session(tmp_path), FOUND, done({"kpd": 58e-6}), done((float("nan"), 0.0, 4e9)),
                             14e-15)


def main_with(monkeypatch, tmp_path, pushing):
    fake = SimpleNamespace(corner=Corner("tt", "tt", 0.7, 25, {"fref": FREF, "wire_scale": 1, "res_scale": 1.0,
                                                                "cap_scale": 1.0}),
                           cpu={}, netlist=NETLIST, path=lambda file: tmp_path / file)
    monkeypatch.setattr(bench, "Session", lambda *args: fake)
    monkeypatch.setattr(bench, "block_runs", lambda *args: (currents(), CLAMP, ladder(), 14e-15))
    monkeypatch.setattr(bench, "model_rows", lambda *args: 0)
    monkeypatch.setattr(bench, "detector_gain", lambda *args: {"kpd": 58e-6, "kpd_over_icp": 1.5})
    monkeypatch.setattr(bench.pushing, "step_run", pushing)
    return bench.main()


def test_the_bench_prints_the_supply_figures(monkeypatch, capsys, tmp_path):
    assert main_with(monkeypatch, tmp_path, lambda *args: (11e9, 0.0, 4e9)) == 0
    out = capsys.readouterr().out
    assert "supply_pushing_ghz_per_v = 11" in out
    for name in ("1mhz", "10mhz", "100mhz", "1ghz"):
        assert f"supply_dj_{name}_ps = " in out
    assert (tmp_path / "supply.csv").exists()


def test_a_failed_pushing_run_fails_the_bench(monkeypatch, capsys, tmp_path):
    def broken(*args):
        raise SimulationError("supply_step: a run stopped early")

    assert main_with(monkeypatch, tmp_path, broken) == 1
    captured = capsys.readouterr()
    assert "supply_" not in captured.out
    assert "a run stopped early" in captured.err


def test_the_pushing_run_has_a_cpu_group_of_its_own():
    groups = bench.cpu_by_group({"supply_step": 7.0, "supply_step_flat": 6.0, "header_cap_lock": 0.25, "kpd": 90.0})
    assert groups["supply pushing"] == {"supply_step": 7.0, "supply_step_flat": 6.0}
    assert groups["jitter estimate"] == {"header_cap_lock": 0.25}


def test_the_step_row_follows_the_pushing(tmp_path):
    # the linear loop with the committed filter moves the lanes by about 360 ps for 10 mV at 11 GHz/V,
    # and by a thirtieth of that at a thirtieth of the pushing
    strong = bench.supply_figures(session(tmp_path), FOUND, done({"kpd": 39e-6}), done((11e9, 0.0, 4e9)), 14e-15)
    weak = bench.supply_figures(session(tmp_path), FOUND, done({"kpd": 39e-6}), done((11e9 / 30, 0.0, 4e9)), 14e-15)
    assert 250 < strong["supply_step_ps"] < 500
    assert weak["supply_step_ps"] == pytest.approx(strong["supply_step_ps"] / 30, rel=1e-6)


def test_the_buffers_delay_adds_to_the_fast_tones(tmp_path):
    # at 1 GHz the ring's 0.3 GHz/V gives 2 * 0.3e9 * 1e-3 / (2 pi 1e9 4e9) = 0.024 ps; a delay of 25 ps/V
    # adds 2 * 25e-12 * 1e-3 = 0.05 ps, a quarter period later, so about 0.055 ps in all
    plain = bench.supply_figures(session(tmp_path), FOUND, done({"kpd": 39e-6}), done((0.3e9, 0.0, 4e9)), 14e-15)
    slowed = bench.supply_figures(session(tmp_path), FOUND, done({"kpd": 39e-6}), done((0.3e9, -25e-12, 4e9)),
                                  14e-15)
    assert plain["supply_dj_1ghz_ps"] == pytest.approx(0.0239, rel=0.05)
    assert slowed["supply_dj_1ghz_ps"] == pytest.approx(0.0555, rel=0.05)
    assert slowed["supply_delay_ps_per_v"] == pytest.approx(-25.0)
