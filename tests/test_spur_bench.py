import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches import spur as bench
from jonspan.measure import MeasurementError


class Corner:
    name = "ss"
    vdd = 0.63

    def __getitem__(self, key):
        return {"fref": 250e6}[key]


def session(folder):
    return SimpleNamespace(corner=Corner(), folder=folder, cpu={})


def test_deck_starts_at_the_lock_voltage_with_the_calibrated_trim(tmp_path):
    point = SimpleNamespace(vlock=0.3172, trim=5, header=3.4e-15)
    text, stop, period = bench.deck(session(tmp_path), point, 4e-12, 6, 4e-12, "search0_4ps.txt")
    assert re.search(r"^\.ic v\(vcp\)=0\.317200 v\(filter_in\)=0\.317200 v\(xfilter\.mid\)=0\.317200 "
                     r"v\(vtune\)=0\.317200$", text, re.M)
    levels = dict(re.findall(r"^Vtrim(\d) trim\d 0 (\S+)$", text, re.M))
    assert levels == {"0": "0.63", "1": "0.0", "2": "0.63", "3": "0.0"}
    assert "Cheader vtune vdd 3.4e-15" in text
    assert re.search(r"^tran 1p 2\.65e-08 0 4e-12$", text, re.M)
    assert "wrdata search0_4ps.txt" in text
    assert period == 4e-9 and stop == 2e-9 + 6 * 4e-9 + 0.5e-9
    ref = re.search(r"^Vref_source ref_source 0 PWL\((.*)\)$", text, re.M).group(1).split()
    fb = re.search(r"^Vfb_source fb_source 0 PWL\((.*)\)$", text, re.M).group(1).split()
    assert len(ref) == len(fb) == 2 + 6 * 8
    assert float(ref[-8]) == pytest.approx(2e-9 + 5 * 4e-9, rel=1e-6)
    assert float(fb[-8]) == pytest.approx(2e-9 + 5 * 4e-9 + 4e-12, rel=1e-6)


def test_each_step_runs_in_its_own_folder_and_keeps_one_cpu_record(tmp_path):
    parent = session(tmp_path)
    coarse = bench.step_session(parent, 4e-12)
    fine = bench.step_session(parent, 2e-12)
    assert coarse.folder == tmp_path / "step_4ps" and coarse.folder.is_dir()
    assert fine.folder == tmp_path / "step_2ps" and fine.folder.is_dir()
    assert parent.folder == tmp_path
    coarse.cpu["steady_4ps"] = 12.0
    fine.cpu["steady_2ps"] = 20.0
    fine.cpu["search0_12ps"] = 7.0
    assert parent.cpu == {"steady_4ps": 12.0, "steady_2ps": 20.0, "search0_12ps": 7.0}
    assert bench.spur_cpu(parent, "2ps") == 20.0
    assert bench.spur_cpu(parent, "4ps") == 12.0


# ripple on synthetic runs

def fake_runs(calls, ripple_volts, settle_seconds):
    """Runs whose pump current gives zero charge at 1 ps and whose vtune carries a 250 MHz ripple growing to
    ripple_volts with the time constant settle_seconds."""
    def run(session, point, name, offset, cycles, step):
        calls.append((name, offset, cycles))
        period = 4e-9
        time = np.arange(0.0, bench.START + cycles * period + bench.RUN_ON, 1e-12)
        charge = 30e-18 * (1e-12 - offset) / 1e-12
        current = np.full_like(time, charge / period)
        after = np.clip(time - bench.START, 0.0, None)
        vtune = point.vlock + ripple_volts * (1 - np.exp(-after / settle_seconds)) * np.sin(2 * np.pi * time / period)
        return {"vtune": (time, vtune), "current": (time, current)}, period
    return run


def test_ripple_finds_the_offset_and_the_spur_of_a_known_ripple(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(bench, "run", fake_runs(calls, 10e-6, 0.3e-9))
    point = SimpleNamespace(vlock=0.33, kvco=-7e9)
    found = bench.ripple(session(tmp_path), point, 2e-12)
    assert [call[0] for call in calls] == ["search0_2ps", "search1_2ps", "steady_2ps"]
    assert [call[2] for call in calls] == [bench.SEARCH_SKIP + bench.SEARCH_CYCLES] * 2 + [
        bench.SETTLE_CYCLES + bench.DFT_CYCLES]
    assert found["offset"] == pytest.approx(1e-12, rel=1e-6)
    assert calls[2][1] == found["offset"]
    assert found["amplitude"] == pytest.approx(10e-6, rel=1e-3)
    assert found["dbc"] == pytest.approx(20 * np.log10(7e9 * 10e-6 / 500e6), abs=0.01)


def test_ripple_that_has_not_settled_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "run", fake_runs([], 10e-6, 20e-9))
    with pytest.raises(MeasurementError, match="not settled"):
        bench.ripple(session(tmp_path), SimpleNamespace(vlock=0.33, kvco=-7e9), 2e-12)
