import pytest

from benches.flow import FlowError, derate_pct, read_report, route_violations
from jonspan.spice import ROOT

CASE = (ROOT / "tests" / "cases" / "flow_report.txt").read_text()


def test_report_gives_each_corners_setup_and_hold_slack():
    values = read_report(CASE)
    assert values["setup_slack_slow_ps"] == 12.5
    assert values["hold_slack_slow_ps"] == 31.25
    assert values["setup_slack_fast_ps"] == 250.0
    assert values["hold_slack_fast_ps"] == -4.0


def test_report_gives_cells_and_power_in_microwatts():
    values = read_report(CASE)
    assert values["cell_count"] == 2500
    assert values["cell_area_um2"] == 600.0
    # 2.5e-4 W and 9.2e-4 W
    assert values["power_slow_uw"] == 250.0
    assert values["power_fast_uw"] == 920.0


def test_derate_is_five_percent_late_and_early():
    # 420/400 - 1 = +5% on the setup path, 1 - 38/40 = 5% on the hold path
    assert read_report(CASE)["derate_pct"] == pytest.approx(5.0)


def test_derate_takes_the_smaller_side_in_either_order():
    late_small = ["setup derated_ps 412.000 plain_ps 400.000", "hold derated_ps 38.000 plain_ps 40.000"]
    early_small = ["setup derated_ps 420.000 plain_ps 400.000", "hold derated_ps 38.800 plain_ps 40.000"]
    assert derate_pct(late_small) == pytest.approx(3.0)
    assert derate_pct(early_small) == pytest.approx(3.0)


def test_derate_of_a_short_hold_path_needs_the_delays_to_six_decimals():
    # A 36.826 ps hold path derated by exactly 0.95 (the routed block's, flow at 86820b4): at three
    # decimals 34.985 / 36.826 reads a 4.999% derate, at six 34.984649 / 36.825974 reads 5.000%
    setup = "setup derated_ps 694.762818 plain_ps 661.679199"
    assert derate_pct([setup, "hold derated_ps 34.985 plain_ps 36.826"]) == pytest.approx(4.9992, abs=1e-4)
    assert round(derate_pct([setup, "hold derated_ps 34.984649 plain_ps 36.825974"]), 3) == 5.0


def test_derate_the_wrong_way_round_reads_negative():
    # a late derate that shortens the setup path: 400/420 - 1 = -4.76%
    swapped = ["setup derated_ps 400.000 plain_ps 420.000", "hold derated_ps 38.000 plain_ps 40.000"]
    assert derate_pct(swapped) == pytest.approx(-4.762, abs=1e-3)


def test_a_missing_section_fails():
    text = CASE.replace("== hold fast", "== hold fast corner")
    with pytest.raises(FlowError, match="hold fast"):
        read_report(text)


def test_a_repeated_section_fails():
    with pytest.raises(FlowError, match="twice"):
        read_report(CASE + "== cells\ncell_count 1\n")


def test_a_corner_without_paths_fails():
    text = CASE.replace("slack_ps 250.00", "no constrained path")
    with pytest.raises(FlowError, match="slack_ps"):
        read_report(text)


def test_an_unreadable_slack_fails():
    with pytest.raises(FlowError, match="unreadable"):
        read_report(CASE.replace("slack_ps 12.50", "slack_ps INF?"))


def test_empty_report_fails():
    with pytest.raises(FlowError):
        read_report("")


DRC = """violation type: Short
    srcs: net1 net2
    bbox = ( 1.0, 2.0 ) - ( 1.1, 2.1) on Layer M2
violation type: EOL
    srcs: net3
    bbox = ( 3.0, 2.0 ) - ( 3.1, 2.1) on Layer M3
"""


def test_route_violations_count_the_final_report():
    log = "[INFO DRT-0199]   Number of violations = 41.\n[INFO DRT-0199]   Number of violations = 2.\n"
    assert route_violations(DRC, log) == 2
    assert route_violations("", log.replace("= 2.", "= 0.")) == 0


def test_route_violations_fail_when_log_and_report_disagree():
    with pytest.raises(FlowError, match="differs"):
        route_violations(DRC, "Number of violations = 0.\n")


def test_route_violations_fail_without_a_count_in_the_log():
    with pytest.raises(FlowError, match="no count"):
        route_violations("", "detailed_route finished\n")
