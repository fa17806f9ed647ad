import re
from types import SimpleNamespace

import numpy as np
import pytest

from benches.phases import errors_of, lock_point, ring_cells, spacing_deck, spacing_run, with_buffer_copies
from jonspan import mismatch, phases, readings, ring
from jonspan.spice import SimulationError, cell_netlist

FREQUENCY = 4e9
VDD = 0.7
MONITOR = ("Xmon stand-in", {(1, pair): f"mon_pulse1_{pair}" for pair in range(8)})


# the deck's lane outputs

def test_deck_writes_every_lane_output_and_the_gates_read():
    deck = spacing_deck(3, 0.3, 1.2e-9, "waves.txt", MONITOR)
    vectors = re.search(r"^wrdata waves.txt (.*)$", deck, re.M).group(1).split()
    lanes = [f"v(lane{lane}_ph{phase})" for lane in range(4) for phase in range(8)]
    gates = [f"v(mon_pulse1_{pair})" for pair in range(8)]
    assert vectors == [f"v(ph{phase})" for phase in range(8)] + lanes + gates
    assert "Xmon stand-in" in deck.splitlines()


def test_each_lane_output_is_its_own_net_and_load():
    deck = spacing_deck(3, 0.3, 1.2e-9, "waves.txt", MONITOR).splitlines()
    loads = [line.split() for line in deck if line.startswith("Clane")]
    assert len(loads) == 32
    assert len({words[1] for words in loads}) == 32
    assert all(words[2] == "0" and words[3] == "{lane_load+wire_cap*wire_scale}" for words in loads)
    buffers = [line.split() for line in deck if line.startswith("Xbuffer")]
    assert [words[-1] for words in buffers] == [f"lane_buffer_copy{phase}" for phase in range(8)]
    assert [words[3:7] for words in buffers] == [[f"lane{lane}_ph{phase}" for lane in range(4)] for phase in range(8)]


def test_every_lane_driver_draws_its_own_mismatch():
    _, buffers = ring_cells(cell_netlist(["ring_vco", "lane_buffer"]))
    text = mismatch.apply(buffers, 1, 0.015)
    draws = []
    for phase in range(8):
        block = "\n".join(phases.subcircuit(text, f"lane_buffer_copy{phase}"))
        for lane in range(4):
            for device in (f"Non{lane}", f"Nop{lane}"):
                line = re.search(rf"^{device} out{lane} .*$", block, re.M).group(0)
                draws.append(float(re.search(r"delvtrand=(\S+)", line).group(1)))
    assert len(draws) == 64 and len(set(draws)) == 64


def test_buffer_copies_need_eight_instances():
    assert with_buffer_copies(ring.ring_with_buffers()).count("lane_buffer_copy") == 8
    with pytest.raises(phases.PhaseError):
        with_buffer_copies("Xbuffer0 ph0 ph4 a b c d e vdd 0 lane_buffer")


# spacing run on a stand-in session

class WaveSession:
    """Stands in for a Session: each run writes the ring nodes and the 32 lane outputs as sine waves at
    4 GHz, with skews[(lane, phase)] added to that lane output's edges, then lane 1's eight gate outputs as
    pulses from its ph k's rising edge to ph k+1's, each widened by widen[pair]."""

    def __init__(self, folder, skews, columns=40, widen=None):
        self.folder, self.skews, self.columns = folder, skews, columns
        self.widen = widen or {}
        self.corner = SimpleNamespace(vdd=VDD)

    def path(self, name):
        return self.folder / name

    def run(self, name, body, stop_time=None):
        time = np.arange(0.0, stop_time, 0.1e-12)
        period = 1 / FREQUENCY
        columns = []
        for output in range(self.columns):
            phase = output % 8
            lane = output // 8 - 1
            delay = phase * period / 8 + 20e-12 * (lane >= 0) + self.skews.get((lane, phase), 0.0)
            wave = 0.5 * VDD + 0.3 * np.sin(2 * np.pi * FREQUENCY * (time - delay))
            columns += [time, wave]
        for pair in range(8 if self.columns == 40 else 0):
            start = pair * period / 8 + 20e-12 + self.skews.get((1, pair), 0.0)
            width = period / 8 + self.skews.get((1, (pair + 1) % 8), 0.0) - self.skews.get((1, pair), 0.0)
            width += self.widen.get(pair, 0.0)
            # 4 ps ramps centred on the edges, so the mean is exactly VDD·width/period
            into = np.mod(time - start + period / 2, period) - period / 2
            level = np.clip(np.minimum(into, width - into) / 4e-12 + 0.5, 0.0, 1.0)
            columns += [time, VDD * level]
        np.savetxt(self.path(f"{name}.txt"), np.column_stack(columns))


@pytest.mark.parametrize("worst", [(2, 5), (0, 3)])
def test_spacing_run_reads_every_lane(tmp_path, worst):
    # 2 ps late in the worst lane, 1 ps in one other
    other = (1, 2) if worst[0] != 1 else (3, 2)
    session = WaveSession(tmp_path, {worst: 2e-12, other: 1e-12})
    nodes, lanes, duties, measured, reading = spacing_run(session, "run", 3, 0.3, FREQUENCY, MONITOR)
    assert np.abs(nodes).max() == pytest.approx(0.0, abs=0.01e-12)
    assert lanes.shape == (4, 8)
    lane, value = phases.worst_lane(lanes)
    assert lane == worst[0] and value == pytest.approx(2e-12, abs=0.01e-12)
    assert lanes[worst[0], worst[1] - 1] == pytest.approx(2e-12, abs=0.01e-12)
    assert np.abs(lanes[other[0]]).max() == pytest.approx(1e-12, abs=0.01e-12)
    assert len(duties) == 32 and duties == pytest.approx([50.0] * 32, abs=0.1)
    assert measured == pytest.approx(FREQUENCY, rel=1e-3)


def test_spacing_run_refuses_a_table_of_one_lane(tmp_path):
    with pytest.raises(SimulationError):
        spacing_run(WaveSession(tmp_path, {}, columns=16), "run", 3, 0.3, FREQUENCY, MONITOR)


def test_spacing_run_reads_the_gate_means_as_the_lanes_spacings(tmp_path):
    # lane 1's ph5 is 2 ps late, so pair 4 reads +2 ps and pair 5 -2 ps; pair 1's pulse is also 0.8 ps wider than
    # its spacing, which the read error shows as +0.7 ps there and -0.1 ps on the other seven (the lane's mean moves)
    session = WaveSession(tmp_path, {(1, 5): 2e-12}, widen={1: 0.8e-12})
    _, lanes, _, _, reading = spacing_run(session, "run", 3, 0.3, FREQUENCY, MONITOR)
    assert sorted(reading) == [1]
    monitor, own = reading[1]
    assert monitor[4] == pytest.approx(2e-12 - 0.1e-12, abs=0.02e-12)
    assert monitor[5] == pytest.approx(-2e-12 - 0.1e-12, abs=0.02e-12)
    assert own == pytest.approx(lanes[1], abs=0.01e-12)
    errors = errors_of(reading)
    expected = np.full(8, -0.1e-12)
    expected[1] = 0.7e-12
    assert errors[1] == pytest.approx(expected, abs=0.02e-12)


# 4.0 GHz point

def straight_bands(monkeypatch, top):
    """Each band run gives a straight curve, 10% a band and 16% over the window, and is recorded."""
    runs = []

    def frequencies(session, band, points):
        runs.append(band)
        return [top / 1.1 ** band * (1 - (v - 0.22)) for v in points]

    monkeypatch.setattr(ring, "ring_frequency", frequencies)
    return runs


def test_lock_point_is_calibration_band_and_lists_every_band_run(monkeypatch, tmp_path):
    runs = straight_bands(monkeypatch, 8e9)
    progress = tmp_path / "figures.log"
    with open(progress, "w") as log:
        band, vtune = lock_point(SimpleNamespace(corner={"fref": 250e6}), log)
    assert band == 6
    assert vtune == pytest.approx(1.22 - 4.0e9 / (8e9 / 1.1 ** 6))
    assert sorted(runs) == [4, 6, 7, 8]
    text = progress.read_text()
    assert [int(found) for found in re.findall(r"^band (\d+):", text, re.M)] == [4, 6, 7, 8]
    assert "4.0 GHz in band 6 at vtune 0.3342 V" in text


def test_lock_point_fails_on_a_slow_ring(monkeypatch, tmp_path):
    straight_bands(monkeypatch, 2e9)
    with open(tmp_path / "figures.log", "w") as log, pytest.raises(SimulationError, match="no 4.0 GHz point"):
        lock_point(SimpleNamespace(corner={"fref": 250e6}), log)
