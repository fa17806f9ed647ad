import math
from types import SimpleNamespace

import numpy as np
import pytest

import benches.loop as loop
import benches.supply_paths as bench
from jonspan import spice
from jonspan.measure import MeasurementError
from jonspan.spice import SimulationError

F0 = 4.0e9
STEP = 11e-9
TAU = 2e-9


def lane_edges(change, f0=F0, step=STEP, tau=TAU, stop=32e-9, offset=0.37):
    """Rising edges of a clock at f0 whose frequency moves by change after step, as 1 - exp(-t / tau)."""
    time = np.arange(0, stop, 0.1e-12)
    after = np.clip(time - step, 0, None)
    phase = f0 * time + change * (after - tau * (1 - np.exp(-after / tau))) + offset
    counts = np.arange(math.ceil(phase[0]), math.floor(phase[-1]) + 1)
    return np.interp(counts, phase, time)


def moved_phase(change, span, tau=TAU):
    return change * (span - tau * (1 - math.exp(-span / tau)))


@pytest.mark.parametrize("change", [100e6, -60e6])
def test_a_known_step_and_its_sign(change):
    found = bench.step_response(lane_edges(change), STEP)
    assert found.before == pytest.approx(F0, rel=1e-7)
    assert found.change == pytest.approx(change, rel=2e-3)
    # a faster ring brings the edges early
    expected = -moved_phase(change, bench.EXCURSION) / F0
    assert found.excursion == pytest.approx(expected, rel=2e-3)
    assert np.sign(found.excursion) == -np.sign(change)
    assert np.max(np.abs(found.displacement[:bench.PRE_EDGES])) < 1e-15


def test_a_still_ring_reads_no_change():
    found = bench.step_response(lane_edges(0.0), STEP)
    assert abs(found.change) < 1e3
    assert abs(found.excursion) < 1e-15


def test_the_frequency_change_against_time():
    change = 100e6
    ends, moved = bench.frequency_change(bench.step_response(lane_edges(change), STEP))
    assert ends[:3] == pytest.approx([2e-9, 4e-9, 6e-9])
    expected = [(moved_phase(change, end) - moved_phase(change, end - bench.BIN_WIDTH)) / bench.BIN_WIDTH
                for end in ends]
    assert moved == pytest.approx(expected, rel=0.01)
    assert moved[0] < 0.5 * change < moved[-1]


def test_garbled_edges_fail():
    edges = lane_edges(100e6)
    with pytest.raises(MeasurementError):
        bench.step_response(np.r_[edges[:30], np.nan, edges[31:]], STEP)
    with pytest.raises(MeasurementError):
        bench.step_response(edges[::-1], STEP)
    with pytest.raises(MeasurementError):
        bench.step_response(np.delete(edges, 60), STEP)
    with pytest.raises(MeasurementError):
        bench.step_response(edges[edges > STEP - 5e-9], STEP)
    with pytest.raises(MeasurementError):
        bench.step_response(edges[edges < STEP + 15e-9], STEP)
    with pytest.raises(MeasurementError):
        bench.step_response([], STEP)


def test_shares_and_their_sum():
    whole = bench.step_response(lane_edges(100e6), STEP)
    parts = {"header_tuned": bench.step_response(lane_edges(70e6), STEP),
             "header_fixed": bench.step_response(lane_edges(35e6), STEP),
             "lane_buffers": bench.step_response(lane_edges(-5e6), STEP)}
    found = {entry.path: entry for entry in bench.shares(whole, parts)}
    assert found["header_tuned"].pushing == pytest.approx(7e9, rel=5e-3)
    assert found["header_tuned"].percent == pytest.approx(70, abs=0.3)
    assert found["lane_buffers"].percent == pytest.approx(-5, abs=0.05)
    assert found["sum"].percent == pytest.approx(100, abs=0.3)
    assert found["sum"].excursion == pytest.approx(whole.excursion, rel=3e-3)
    with pytest.raises(MeasurementError):
        bench.shares(bench.step_response(lane_edges(0.0), STEP), parts)


CELLS = """* ring
.subckt ring vtune vhdr ph vdd vss
Nhf0 fixed1 vfix vdd vdd pmos_slvt nfin=576  $ fixed stack
Nhf1 vring vfix fixed1 vdd pmos_slvt nfin=576
Nht0 header vtune vdd vdd pmos_slvt nfin=144
Nht1 vring vtune header vdd pmos_slvt nfin=144
Nl1 ihdr vhdr leg1 vss nmos_slvt nfin=54
Nl2 leg1 vhdr vss vss nmos_slvt nfin=54
Nhd0 diode1 ihdr vdd vdd pmos_slvt nfin=6
Nhd1 ihdr ihdr diode1 vdd pmos_slvt nfin=6
Rfix ihdr vfix {160k*res_scale}
Cfix vfix vdd {1e-12*cap_scale}
Cvfix vfix vss {wire_cap*wire_scale}
Nmp ph ph vring vdd pmos_slvt nfin=126
Nmn ph ph vss vss nmos_slvt nfin=126
Cdecap vring vss {700e-15*cap_scale}
.ends
.subckt buffer in out vdd vss
Np out in vdd vdd pmos_lvt nfin=4
Nn out in vss vss nmos_lvt nfin=4
.ends
.subckt bias vhi vdd vss
Rtop vdd vhi 10k
Rbottom vhi vss 10k
.ends
.subckt loop_filter vcp vtune vdd
C1 vcp vdd 1p
R2 vcp mid 1k
C2 mid vdd 10p
R3 vcp vtune 1k
C3 vtune vdd 1p
Cw_vcp vcp vdd 1f
Cw_mid mid vdd 1f
.ends loop_filter
.subckt jonspan_core vtune out vdd vss
Xbias vhi vdd vss bias
Xfilter vcp vtune RETURN loop_filter
Xring vtune vhi ph vdd vss
+ ring
Xbuffer0 ph out vdd vss buffer
Xload ph spare vdd vss buffer
.ends jonspan_core
"""


def split(rules=bench.PATH_RULES, filter_return="vdd"):
    return bench.split_netlist(CELLS.replace("RETURN", filter_return), rules)


def test_each_path_takes_its_own_terminals():
    found = split()
    assert found.moved["header_fixed"] == ["xring.nhf0.s", "xring.nhf0.b", "xring.nhf1.b", "xring.nhd0.s",
                                           "xring.nhd0.b", "xring.nhd1.b", "xring.cfix.2"]
    assert found.moved["header_tuned"] == ["xring.nht0.s", "xring.nht0.b", "xring.nht1.b"]
    assert found.moved["ring"] == ["xring.nmp.b"]
    assert found.moved["lane_buffers"] == ["xbuffer0.np.s", "xbuffer0.np.b"]
    assert found.moved["filter_return"] == ["xfilter.c1.2", "xfilter.c2.2", "xfilter.c3.2", "xfilter.cw_vcp.2",
                                            "xfilter.cw_mid.2"]
    assert found.nodes["filter_return"] == {"vdd_filter_return": "vdd"}
    assert found.nodes["header_fixed"] == {"vdd_header_fixed": "vdd"}
    lines = found.text.splitlines()
    assert lines[0].split()[0] == ".global" and "vdd_ring" in lines[0].split()
    assert "Xring vtune vhi ph vdd vss ring_xring" in lines
    assert "Xload ph spare vdd vss buffer" in lines
    assert "Nht1 vring vtune header vdd_header_tuned pmos_slvt nfin=144" in lines
    assert "Nhf0 fixed1 vfix vdd_header_fixed vdd_header_fixed pmos_slvt nfin=576 $ fixed stack" in lines
    assert "Cfix vfix vdd_header_fixed {1e-12*cap_scale}" in lines
    assert "C2 mid vdd_filter_return 10p" in lines

    # the leg, the bias block and everything on vss stay put
    assert "Nl2 leg1 vhdr vss vss nmos_slvt nfin=54" in lines
    assert "Rtop vdd vhi 10k" in lines
    assert "Nmn ph ph vss vss nmos_slvt nfin=126" in lines
    assert "Cvfix vfix vss {wire_cap*wire_scale}" in lines


def test_the_real_netlist_splits_onto_every_path():
    text = spice.cell_netlist(loop.CELLS) + "\n" + bench.CORE_FILE.read_text()
    found = bench.split_netlist(text)
    fixed = found.moved["header_fixed"]
    assert {entry.split(".")[1] for entry in fixed} == {"nhf0", "nhf1", "nhf2", "nhd0", "nhd1", "nhd2", "cfix"}
    assert found.moved["header_tuned"] == ["xring.nht0.s", "xring.nht0.b", "xring.nht1.b"]
    assert not any(".nl" in entry for entries in found.moved.values() for entry in entries)
    assert {entry.split(".")[1] for entry in found.moved["filter_return"]} == {
        "c1", "c2", "c3", "cw_vcp", "cw_mid", "cw_vtune"}
    assert {entry.split(".")[0] for entry in found.moved["lane_buffers"]} == {f"xbuffer{k}" for k in range(8)}
    assert all(rail == "vdd" for nodes in found.nodes.values() for rail in nodes.values())


def test_a_filter_returned_to_vss_holds_its_node_still():
    found = split(filter_return="vss")
    assert found.nodes["filter_return"] == {"vss_filter_return": "vss"}
    supplies = bench.path_supplies(0.7, "filter_return", found.nodes, STEP)
    assert "V_vss_filter_return vss_filter_return 0 0" in supplies.splitlines()
    assert f"{0.7 + bench.STEP_VOLTS:.6g})" not in supplies


def test_a_rule_that_takes_nothing_or_a_net_off_the_supplies_fails():
    with pytest.raises(SimulationError):
        split(rules=bench.PATH_RULES + (("bias", "xpump", "*", "vdd"),))
    # the single fixed finger of the earlier header is gone
    with pytest.raises(SimulationError):
        split(rules=bench.PATH_RULES + (("header_fixed", "xring", "nhf", "vdd"),))
    with pytest.raises(SimulationError):
        split(rules=(("ring", "xring", "nmp", "vring"),))
    with pytest.raises(SimulationError):
        split(filter_return="vcp")


def test_only_the_run_s_path_steps():
    found = split()
    stepped = f"{0.7 + bench.STEP_VOLTS:.6g})"

    def stepping(run):
        lines = bench.path_supplies(0.7, run, found.nodes, STEP).splitlines()
        return {line.split()[1] for line in lines if line.endswith(stepped)}, lines

    assert stepping("header_tuned")[0] == {"vdd_header_tuned"}
    assert stepping("header_fixed")[0] == {"vdd_header_fixed"}
    assert stepping("filter_return")[0] == {"vdd_filter_return"}
    assert stepping(bench.REST)[0] == {"vdd_ip"}
    assert stepping(bench.WHOLE)[0] == {"vdd_ip"}
    nodes, lines = stepping(bench.STILL)
    assert nodes == set() and len(lines) == 1 + len(found.nodes)


def test_the_deck_puts_the_core_on_the_ip_s_own_vdd():
    found = split()
    deck = bench.step_deck(SimpleNamespace(band=4, fref=250e6), 0.31, 0.7, "", "header_tuned", found.nodes, "run",
                           2e-12)
    assert deck.count(" vdd_ip 0 jonspan_core\n") == 1
    assert str(bench.CORE_FILE) not in deck
    assert "S_filter_hold2 xcore.xfilter.mid filter_hold" in deck
    assert "V_vdd_header_tuned vdd_header_tuned 0 pwl(" in deck
    assert f".tran 1p {bench.run_stop():.6e} 0 2.000e-12 uic" in deck


HEADER_POINT = {"vfix": 0.2931, "ihdr": 0.3012, "diode1": 0.5402, "diode2": 0.4105}
OPERATING_POINT = {"iref": 0.41, "ibias": 0.35, "vhi": 0.382, "xpump.pgate": 0.28, "xpump.ngate": 0.33}


def test_both_presets_hold_the_header_s_bias(monkeypatch):
    asked = {}

    def header_bias_point(session, band, vtune, vhdr=None):
        asked.update(band=band, vtune=vtune, vhdr=vhdr)
        return HEADER_POINT

    monkeypatch.setattr(loop.ring, "header_bias_point", header_bias_point)
    fit, step = bench.presets(None, SimpleNamespace(band=5, vlock=0.289), OPERATING_POINT)
    assert asked == {"band": 5, "vtune": 0.289, "vhdr": 0.382}
    for preset in (fit, step):
        assert "S_header_hold0 xcore.xring.vfix header_hold0 header_hold_control 0 header_hold_switch" in preset
        assert "V_header_hold1 header_hold1 0 0.301200" in preset
        assert ".ic v(iref)=0.410000" in preset
    assert "S_bias_hold" not in fit
    assert "S_bias_hold2 xcore.xpump.pgate bias_hold2" in step

    # no vhi, no header hold
    with pytest.raises(SimulationError):
        bench.presets(None, SimpleNamespace(band=5, vlock=0.289),
                      {key: value for key, value in OPERATING_POINT.items() if key != "vhi"})
