import math
import re

import numpy as np
import pytest

from benches import clamp_settling as bench
from jonspan.measure import MeasurementError

VREF = 0.4
TAPS = {"vlo": 0.22, "vmid": 0.30, "vhi": 0.38}
PERIOD = 4e-9


class Corner:
    name = "ss"
    vdd = 0.7

    def __getitem__(self, key):
        return {"fref": 1 / PERIOD, "vref": VREF}[key]


def steps():
    return [bench.FIRST_STEP + index * bench.HOLD for index in range(len(bench.STEPS))]


def time_axis():
    """Fine after each step, where the waves move, and coarse elsewhere."""
    stop = bench.FIRST_STEP + len(bench.STEPS) * bench.HOLD
    parts = [np.arange(0.0, stop, 10e-9), [stop]]
    parts += [np.arange(step, step + 2e-6, 0.05e-9) for step in steps()]
    return np.unique(np.round(np.concatenate(parts), 14))


def wave(time, tau):
    """From vmid to each step's tap with one time constant."""
    value = np.full_like(time, TAPS["vmid"])
    start = TAPS["vmid"]
    for (name, _), step in zip(bench.STEPS, steps()):
        after = time >= step
        value[after] = TAPS[name] + (start - TAPS[name]) * np.exp(-(time[after] - step) / tau)
        start = TAPS[name]
    return value


def levels(source, vdd):
    points = re.search(r"PWL\((.*)\)", source).group(1).split()
    return [float(time) for time in points[0::2]], [float(level) / vdd for level in points[1::2]]


def test_code_sources_step_from_vmid_to_vlo_vhi_and_vmid():
    vdd = 0.7
    sources = bench.code_sources(vdd)
    assert sources[0].startswith("Vclamp0 clamp0 0 PWL(") and sources[1].startswith("Vclamp1 clamp1 0 PWL(")
    (times, bit0), (_, bit1) = (levels(source, vdd) for source in sources)
    codes = [int(round(low)) + 2 * int(round(high)) for low, high in zip(bit0, bit1)]
    assert codes[0] == 2
    for (_, code), step in zip(bench.STEPS, steps()):
        # PWL times carry seven digits, so the edge at 16 us is 20 ps long
        index = times.index(pytest.approx(step + bench.EDGE, rel=1e-6))
        assert codes[index] == code
        assert times[index - 1] == pytest.approx(step, rel=1e-9)
        assert codes[index - 1] != code
    assert [code for _, code in bench.STEPS] == [1, 3, 2]


def test_step_figures_of_a_known_decay():
    time = time_axis()
    tau = 20e-9
    value = wave(time, tau)
    step = steps()[1]
    final, settled, error, average = bench.step_figures(time, value, step, TAPS["vhi"], PERIOD, "vtune")
    assert final == pytest.approx(TAPS["vhi"], abs=1e-9)
    assert settled == pytest.approx(tau * math.log(0.16 / 1e-3), rel=1e-3)
    wait = bench.WAIT_CYCLES * PERIOD
    # rising to vhi, so still below it at the wait
    assert error == pytest.approx(-0.16 * math.exp(-wait / tau), rel=1e-3)
    window = bench.COUNT_CYCLES * PERIOD
    assert average == pytest.approx(-0.16 * math.exp(-wait / tau) * tau / window, rel=1e-2)


def test_step_figures_reject_a_wrong_tap_a_drift_and_a_short_wave():
    time = time_axis()
    value = wave(time, 20e-9)
    step = steps()[1]
    with pytest.raises(MeasurementError, match="not at the tap"):
        bench.step_figures(time, value, step, TAPS["vhi"] + 0.02, PERIOD, "vtune")
    slow = wave(time, 2e-6)
    with pytest.raises(MeasurementError, match="still moves"):
        bench.step_figures(time, slow, step, TAPS["vhi"], PERIOD, "vtune")
    short = time < step + 0.5 * bench.HOLD
    with pytest.raises(MeasurementError):
        bench.step_figures(time[short], value[short], step, TAPS["vhi"], PERIOD, "vtune")


def test_wait_needed_of_a_known_decay():
    time = time_axis()
    tau = 20e-9
    value = wave(time, tau)
    step = steps()[1]
    # mean over the count 0.16 tau / window exp(-wait / tau) within 1 mV from 22.8 ns on, so 6 cycles
    assert bench.wait_needed(time, value, step, TAPS["vhi"], PERIOD) == 6
    assert bench.wait_needed(time, wave(time, 2 * tau), step, TAPS["vhi"], PERIOD) == 19
    with pytest.raises(MeasurementError):
        bench.wait_needed(time, value, step, TAPS["vhi"] + 0.01, PERIOD)


class Session:
    """Writes vtune, mid and vcp as first-order waves in place of the ngspice run."""

    runs = []

    def __init__(self, name, cells, folder):
        self.corner = Corner()
        self.folder = folder

    def path(self, name):
        return self.folder / name

    def run(self, name, body, stop_time=None):
        Session.runs.append((name, body, stop_time))
        if name == "power_up":
            np.savetxt(self.path("power_up.txt"), np.column_stack(power_up_waves()), fmt="%.12e")
            return ""
        time = time_axis()
        columns = [time, wave(time, 20e-9), time, wave(time, 80e-9), time, wave(time, 20e-9)]
        np.savetxt(self.path("clamp_waves.txt"), np.column_stack(columns), fmt="%.12e")
        return ""


def power_up_waves(clamp_tau=10e-9, header_tau=200e-9):
    """vtune from vdd down to vmid and the fixed fingers' gate from vdd down to vdd - 0.45 V, each with one
    time constant from the end of the supply's ramp."""
    time = np.unique(np.concatenate([np.arange(0, bench.POWER_STOP, 1e-9), [bench.POWER_STOP]]))
    supply = 0.7 * np.clip(time / bench.POWER_RAMP, 0, 1)
    after = np.clip(time - bench.POWER_RAMP, 0, None)
    vtune = TAPS["vmid"] + (supply - TAPS["vmid"]) * np.exp(-after / clamp_tau)
    vfix = supply - 0.45 * (1 - np.exp(-after / header_tau))
    vmid = np.full_like(time, TAPS["vmid"])
    return [time, vtune, time, vmid, time, vfix, time, supply]


def test_bench_figures_on_known_waves(tmp_path, monkeypatch, capsys):
    Session.runs = []
    monkeypatch.setattr(bench, "Session", lambda name, cells: Session(name, cells, tmp_path))
    monkeypatch.setattr(bench.ring, "header_gate_capacitance", lambda *args: 14.4e-15)
    bench.main()
    (name, body, stop), (power_name, power_body, _) = Session.runs
    assert name == "clamp_steps" and stop == pytest.approx(bench.FIRST_STEP + 3 * bench.HOLD)
    assert re.search(r"^option method=gear chgtol=1e-17$", body, re.M)
    assert ".ic" not in body
    assert "Cheader vtune vdd 1.44e-14" in body
    assert power_name == "power_up" and "uic" in power_body and "Xfilter vcp vtune vdd loop_filter" in power_body
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    vtune_settle = 20e-9 * math.log(0.16 / 1e-3)
    assert float(figures["clamp_settle_vhi_ns"]) == pytest.approx(vtune_settle * 1e9, rel=1e-3)
    assert float(figures["clamp_settle_vlo_ns"]) == pytest.approx(20 * math.log(0.08 / 1e-3), rel=1e-3)
    assert float(figures["clamp_settle_vmid_ns"]) == pytest.approx(20 * math.log(0.08 / 1e-3), rel=1e-3)
    # mid is the slowest node
    assert float(figures["clamp_settle_ns"]) == pytest.approx(80 * math.log(0.16 / 1e-3), rel=1e-3)
    assert int(figures["clamp_vtune_settle_cycles"]) == math.ceil(vtune_settle / PERIOD) == 26
    assert float(figures["clamp_error_at_wait_mv"]) == pytest.approx(
        160 * math.exp(-bench.WAIT_CYCLES * PERIOD / 20e-9), rel=1e-3)
    assert int(figures["clamp_wait_needed_cycles"]) == 6
    assert "vhi step, mid: final 0.38000 V" in (tmp_path / "figures.log").read_text()


def test_power_up_times_follow_the_time_constants():
    # within 1 mV: vtune from 0.7 - 0.3 = 0.4 V with 10 ns gives 10 ns * ln(400) = 59.9 ns, the gate's 0.45 V
    # with 200 ns gives 200 ns * ln(450) = 1222 ns
    time, vtune, _, vmid, _, vfix, _, supply = power_up_waves()
    assert bench.settled_after(time, vtune, float(vmid[-1]), 1e-3) - bench.POWER_RAMP == pytest.approx(59.9e-9, abs=1.5e-9)
    gate = supply - vfix
    assert bench.settled_after(time, gate, float(gate[-1]), 1e-3) - bench.POWER_RAMP == pytest.approx(1222e-9, abs=3e-9)
    with pytest.raises(MeasurementError):
        bench.settled_after(time, vtune, 0.1, 1e-3)
