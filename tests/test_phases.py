import re

import numpy as np
import pytest

from jonspan import mismatch, phases
from jonspan.phases import PhaseError

PERIOD = 250e-12
CYCLES = 4


def ideal_edges(skews=None, period=PERIOD, cycles=CYCLES, start=0.0):
    """Rising edges of eight phases T/8 apart, with skews[k] added to phase k."""
    skews = skews or {}
    return [np.array([start + (cycle + k / 8) * period + skews.get(k, 0.0) for cycle in range(cycles + 1)])
            for k in range(8)]


# spacing arithmetic

def test_ideal_phases_have_no_error():
    assert phases.spacing_error(ideal_edges()) == pytest.approx(0.0, abs=1e-18)


def test_known_skew_is_returned():
    # ph3 late by 3 ps: ph3 - ph2 is 3 ps long and ph4 - ph3 3 ps short
    assert phases.spacing_error(ideal_edges({3: 3e-12})) == pytest.approx(3e-12, rel=1e-6)


def test_skew_of_ph0_shows_against_ph1_and_ph7():
    edges = ideal_edges({0: -2e-12}, start=10e-12)
    rows = phases.cycle_spacings(edges)
    assert rows[:, 0] == pytest.approx(np.full(CYCLES, PERIOD / 8 + 2e-12), rel=1e-6)
    assert phases.spacing_error(edges) == pytest.approx(2e-12, rel=1e-6)


def test_error_is_against_the_measured_period():
    # a slower ring with ph5 late by 1 ps: the error stays 1 ps, not the period difference
    assert phases.spacing_error(ideal_edges({5: 1e-12}, period=400e-12)) == pytest.approx(1e-12, rel=1e-6)


def test_spacings_fill_the_period():
    rows = phases.cycle_spacings(ideal_edges({2: 4e-12, 6: -1e-12}))
    assert rows.shape == (CYCLES, 8)
    assert rows.sum(axis=1) == pytest.approx(np.full(CYCLES, PERIOD), rel=1e-9)


def test_cycles_are_averaged_before_the_worst():
    # ph3 late by 3 ps in odd cycles and 1 ps in even ones: 2 ps on average
    edges = ideal_edges()
    edges[3] = edges[3] + np.array([1e-12 if cycle % 2 == 0 else 3e-12 for cycle in range(CYCLES + 1)])
    assert phases.spacing_error(edges) == pytest.approx(2e-12, rel=1e-6)


def test_edges_before_start_are_left_out():
    edges = ideal_edges({4: 5e-12}, cycles=6)
    late = [times.copy() for times in edges]
    for times in edges:
        times[:2] += np.linspace(0, 1e-12, 2)
    edges[4][:2] += 20e-12
    assert phases.spacing_error(edges, start=2 * PERIOD - 1e-12) == pytest.approx(
        phases.spacing_error(late, start=2 * PERIOD - 1e-12), rel=1e-9)
    assert phases.spacing_error(edges, start=2 * PERIOD - 1e-12) == pytest.approx(5e-12, rel=1e-6)


def test_swapped_pair_is_caught():
    edges = ideal_edges()
    edges[3], edges[4] = edges[4], edges[3]
    with pytest.raises(PhaseError):
        phases.spacing_error(edges)


def test_missing_edge_raises():
    edges = ideal_edges()
    edges[5] = np.delete(edges[5], 2)
    with pytest.raises(PhaseError):
        phases.spacing_error(edges)


def test_doubled_edge_raises():
    edges = ideal_edges()
    edges[2] = np.sort(np.append(edges[2], edges[2][1] + 5e-12))
    with pytest.raises(PhaseError):
        phases.spacing_error(edges)


@pytest.mark.parametrize("garble", ["seven", "nan", "decreasing", "one_cycle", "two_d"])
def test_garbled_edges_raise(garble):
    edges = ideal_edges()
    if garble == "seven":
        edges = edges[:7]
    elif garble == "nan":
        edges[6][1] = float("nan")
    elif garble == "decreasing":
        edges[1] = edges[1][::-1]
    elif garble == "one_cycle":
        edges = ideal_edges(cycles=0)
    else:
        edges[0] = np.vstack([edges[0], edges[0]])
    with pytest.raises(PhaseError):
        phases.spacing_error(edges)


# worst over seeds

def test_worst_in_both_orders():
    assert phases.worst({1: 1e-12, 2: 4e-12}) == (2, 4e-12)
    assert phases.worst({1: 4e-12, 2: 1e-12}) == (1, 4e-12)


@pytest.mark.parametrize("errors", [{}, {1: float("nan")}, {1: -1e-12, 2: 1e-12}])
def test_worst_rejects_bad_errors(errors):
    with pytest.raises(PhaseError):
        phases.worst(errors)


# netlist copies

PARENT = """* two places
.subckt top a b vss
Xone a b vss top_leaf $ first place
Xtwo b a vss top_leaf
Ca a vss {wire_cap*wire_scale}
.ends

.subckt top_leaf in out vss
Nn out in vss vss nmos_lvt nfin=4  $ a leaf device
.ends
"""


def test_each_place_gets_its_own_copy():
    text = phases.split_instances(PARENT, "top", "top_leaf")
    assert "Xone a b vss top_leaf_copy0 $ first place" in text
    assert "Xtwo b a vss top_leaf_copy1" in text
    assert phases.subcircuit_names(text) == ["top", "top_leaf", "top_leaf_copy0", "top_leaf_copy1"]


def test_copies_draw_their_own_mismatch():
    text = mismatch.apply(phases.split_instances(PARENT, "top", "top_leaf"), 3, 0.015)
    draws = {}
    for name in ("top_leaf_copy0", "top_leaf_copy1"):
        block = "\n".join(phases.subcircuit(text, name))
        draws[name] = float(re.search(r"delvtrand=(\S+)", block).group(1))
    assert draws["top_leaf_copy0"] != draws["top_leaf_copy1"]


def test_copies_keep_the_ports_and_devices():
    text = phases.copies(PARENT, "top_leaf", 3)
    assert phases.subcircuit_names(text) == [f"top_leaf_copy{k}" for k in range(3)]
    assert phases.subcircuit(text, "top_leaf_copy2")[0] == ".subckt top_leaf_copy2 in out vss"
    assert text.count("Nn out in vss vss nmos_lvt nfin=4") == 3


def test_instances_are_pointed_in_order():
    body = "Xa p q top_leaf\nCq q 0 1f\nXb q p top_leaf"
    assert phases.point_instances(body, "top_leaf", ["leaf_a", "leaf_b"]) == "Xa p q leaf_a\nCq q 0 1f\nXb q p leaf_b"


@pytest.mark.parametrize("names", [["leaf_a"], ["leaf_a", "leaf_b", "leaf_c"]])
def test_instance_count_must_match(names):
    with pytest.raises(PhaseError):
        phases.point_instances("Xa p q top_leaf\nXb q p top_leaf", "top_leaf", names)


def test_missing_subcircuit_raises():
    with pytest.raises(PhaseError):
        phases.subcircuit(PARENT, "nokit_leaf")
    with pytest.raises(PhaseError):
        phases.split_instances(PARENT, "top_leaf", "top")


def test_too_few_cycles_raise():
    edges = ideal_edges(cycles=2)
    assert phases.cycle_spacings(edges, cycles=2).shape == (2, 8)
    with pytest.raises(PhaseError):
        phases.spacing_error(edges, cycles=3)


# sigma of one spacing

def test_deviations_of_a_known_skew():
    # ph3 late by 3 ps: the spacing into ph3 is 3 ps long and the one after it 3 ps short
    deviations = phases.spacing_deviations(ideal_edges({3: 3e-12}))
    assert deviations == pytest.approx([0, 0, 3e-12, -3e-12, 0, 0, 0, 0], abs=1e-18)


def test_sigma_of_known_deviations():
    # two seeds of opposite +/-1 ps pairs: mean zero, 4 ps^2 over 7 degrees of freedom
    one = [1e-12, -1e-12, 0, 0, 0, 0, 0, 0]
    two = [-1e-12, 1e-12, 0, 0, 0, 0, 0, 0]
    assert phases.spacing_sigma([one, two]) == pytest.approx(np.sqrt(4 / 7) * 1e-12)
    assert phases.spacing_sigma([two, one]) == pytest.approx(np.sqrt(4 / 7) * 1e-12)
    doubled = [[2 * value for value in one], [2 * value for value in two]]
    assert phases.spacing_sigma(doubled) == pytest.approx(2 * np.sqrt(4 / 7) * 1e-12)


def test_sigma_leaves_out_the_shared_error_and_rms_keeps_it():
    # both seeds carry the same 1 ps pair: no spread, but 2 ps^2 over 16 values of rms
    one = [1e-12, -1e-12, 0, 0, 0, 0, 0, 0]
    assert phases.spacing_sigma([one, one]) == pytest.approx(0.0, abs=1e-18)
    assert phases.spacing_rms([one, one]) == pytest.approx(np.sqrt(4 / 16) * 1e-12)


def test_sigma_matches_random_skews():
    # independent phase skews of sigma s give spacings of sigma s*sqrt(2)
    generator = np.random.default_rng(7)
    rows = [phases.spacing_deviations(ideal_edges({k: generator.normal(0, 1e-12) for k in range(8)}))
            for _ in range(400)]
    assert phases.spacing_sigma(rows) == pytest.approx(np.sqrt(2) * 1e-12, rel=0.05)


GOOD = [1e-12, -1e-12, 0, 0, 0, 0, 0, 0]


@pytest.mark.parametrize("rows", [[], [GOOD], [GOOD, [1e-12] * 7], [GOOD, [1e-12, -1e-12, 0, 0, 0, 0, 0, float("nan")]],
                                  [GOOD, [1e-12, 0, 0, 0, 0, 0, 0, 0]]])
def test_sigma_rejects_bad_deviations(rows):
    with pytest.raises(PhaseError):
        phases.spacing_sigma(rows)


@pytest.mark.parametrize("rows", [[], [[1e-12] * 7], [[0, 0, 0, 0, 0, 0, 0, float("nan")]]])
def test_rms_rejects_bad_deviations(rows):
    with pytest.raises(PhaseError):
        phases.spacing_rms(rows)


# worst over the lanes

def lane_edges(skews_by_lane):
    return [ideal_edges(skews) for skews in skews_by_lane]


def test_lane_deviations_keep_each_lane():
    table = phases.lane_deviations(lane_edges([{3: 1e-12}, {}, {5: -2e-12}, {}]))
    assert table.shape == (4, 8)
    assert table[0] == pytest.approx([0, 0, 1e-12, -1e-12, 0, 0, 0, 0], abs=1e-18)
    assert table[2] == pytest.approx([0, 0, 0, 0, -2e-12, 2e-12, 0, 0], abs=1e-18)
    assert np.abs(table[[1, 3]]).max() == pytest.approx(0.0, abs=1e-18)


def test_worst_lane_is_found_in_both_orders():
    # 1 ps in lane 0 and 2.5 ps in lane 2, then the same two lanes swapped
    skews = [{3: 1e-12}, {}, {6: 2.5e-12}, {1: -0.5e-12}]
    lane, value = phases.worst_lane(phases.lane_deviations(lane_edges(skews)))
    assert (lane, value) == (2, pytest.approx(2.5e-12, rel=1e-6))
    skews[0], skews[2] = skews[2], skews[0]
    lane, value = phases.worst_lane(phases.lane_deviations(lane_edges(skews)))
    assert (lane, value) == (0, pytest.approx(2.5e-12, rel=1e-6))
    skews = [{}, {}, {3: 1e-12}, {6: 2.5e-12}]
    assert phases.worst_lane(phases.lane_deviations(lane_edges(skews)))[0] == 3


def test_one_lane_is_its_own_worst():
    assert phases.worst_lane([0, 0, 3e-12, -3e-12, 0, 0, 0, 0]) == (0, pytest.approx(3e-12))


@pytest.mark.parametrize("garble", ["no_lanes", "seven_phases", "ragged", "nan"])
def test_garbled_lanes_raise(garble):
    if garble == "no_lanes":
        with pytest.raises(PhaseError):
            phases.lane_deviations([])
    elif garble == "seven_phases":
        lanes = lane_edges([{}, {}])
        lanes[1] = lanes[1][:7]
        with pytest.raises(PhaseError):
            phases.lane_deviations(lanes)
    elif garble == "ragged":
        with pytest.raises(PhaseError):
            phases.worst_lane([[0] * 8, [0] * 7])
    else:
        with pytest.raises(PhaseError):
            phases.worst_lane([[0] * 8, [0] * 7 + [float("nan")]])


def test_sigma_pools_the_lanes():
    # two seeds, two lanes: lane 0 as in the one-lane case, lane 1 with twice the pair
    one = [1e-12, -1e-12, 0, 0, 0, 0, 0, 0]
    two = [-1e-12, 1e-12, 0, 0, 0, 0, 0, 0]
    seeds = [[one, [2 * value for value in one]], [two, [2 * value for value in two]]]
    expected = np.sqrt((4 + 16) / (7 * 2)) * 1e-12
    assert phases.spacing_sigma(seeds) == pytest.approx(expected)
    assert phases.spacing_sigma(seeds[::-1]) == pytest.approx(expected)
    assert phases.spacing_rms(seeds) == pytest.approx(np.sqrt((4 + 16) / 32) * 1e-12)


def test_sigma_removes_each_lane_own_mean():
    # each lane carries its own fixed error and no spread over the seeds
    lanes = [[1e-12, -1e-12, 0, 0, 0, 0, 0, 0], [0, 0, 0, 0, 0, 0, 3e-12, -3e-12]]
    assert phases.spacing_sigma([lanes, lanes]) == pytest.approx(0.0, abs=1e-18)


def test_sigma_refuses_seeds_with_different_lanes():
    one = [1e-12, -1e-12, 0, 0, 0, 0, 0, 0]
    with pytest.raises(PhaseError):
        phases.spacing_sigma([[one, one], [one]])
    with pytest.raises(PhaseError):
        phases.spacing_sigma([[one, one], [one, [1e-12, 0, 0, 0, 0, 0, 0, 0]]])
