import pytest

from jonspan import datasheet
from jonspan.datasheet import DatasheetError, margin_pct, worst


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# margins

def test_margin_of_an_upper_limit_is_the_distance_over_the_limit():
    # power 3 mW against at most 15 mW: (15 - 3) / 15
    assert margin_pct(3.0, high=15.0) == pytest.approx(80.0)


def test_margin_of_a_lower_limit_is_the_distance_over_the_limit():
    # top band 5 GHz against at least 4 GHz: (5 - 4) / 4
    assert margin_pct(5.0, low=4.0) == pytest.approx(25.0)


def test_margin_of_a_window_is_over_its_half_width():
    # 8.005 in 7.99 to 8.01: 0.005 of the 0.01 half width
    assert margin_pct(8.005, 7.99, 8.01) == pytest.approx(50.0)
    assert margin_pct(7.995, 7.99, 8.01) == pytest.approx(50.0)
    assert margin_pct(8.0, 7.99, 8.01) == pytest.approx(100.0)


def test_a_missed_limit_has_a_negative_margin():
    # 18.6% against at most 10%: (10 - 18.6) / 10
    assert margin_pct(18.6, high=10.0) == pytest.approx(-86.0)
    assert margin_pct(3.0, low=4.0) == pytest.approx(-25.0)


def test_a_negative_limit_keeps_the_sign_of_the_margin():
    # -76.9 dBc against at most -32 dBc is 44.9 dB inside, 140% of 32
    assert margin_pct(-76.9, high=-32.0) == pytest.approx(140.3125)
    assert margin_pct(-20.0, high=-32.0) == pytest.approx(-37.5)


def test_a_zero_limit_has_no_margin_in_percent():
    assert margin_pct(0.0, high=0.0) is None


def test_a_margin_needs_a_limit():
    with pytest.raises(DatasheetError):
        margin_pct(1.0)


def test_worst_of_an_upper_limit_is_the_largest_in_either_order():
    assert worst([("tt", 3.0), ("ss", 4.5)], high=10.0) == ("ss", 4.5)
    assert worst([("ss", 4.5), ("tt", 3.0)], high=10.0) == ("ss", 4.5)


def test_worst_of_a_lower_limit_is_the_smallest_in_either_order():
    assert worst([("tt", 7.0), ("ss", 5.3)], low=4.0) == ("ss", 5.3)
    assert worst([("ss", 5.3), ("tt", 7.0)], low=4.0) == ("ss", 5.3)


def test_worst_of_a_window_is_the_nearer_edge_in_either_order():
    assert worst([("tt", 8.0), ("ff", 7.995)], 7.99, 8.01) == ("ff", 7.995)
    assert worst([("ff", 7.995), ("tt", 8.0)], 7.99, 8.01) == ("ff", 7.995)


def test_worst_against_a_zero_limit_is_the_largest_count_in_either_order():
    assert worst([("tt", 0.0), ("ss", 2.0)], high=0.0) == ("ss", 2.0)
    assert worst([("ss", 2.0), ("tt", 0.0)], high=0.0) == ("ss", 2.0)


def test_worst_skips_rows_not_measured():
    assert worst([("tt", None), ("ss", 2.0)], high=5.0) == ("ss", 2.0)
    assert worst([("tt", None)], high=5.0) is None


LIMITS = [
    dict(name="range_high", figure="ring.fmax_ghz", min=4.0, unit="GHz", about="Highest frequency"),
    dict(name="power", figure="loop.power_mw", max=15, unit="mW", about="Power"),
    dict(name="lock", figure="loop.locked", min=1, about="Lock"),
    dict(name="lock_time", figure="model.lock_time_us", max=6, stretch=True, unit="us"),
    dict(name="route_clean", figure="flow.route_violations", max=0),
    dict(name="range_high_wire2", figure="ring.fmax_ghz", min=4.0, unit="GHz"),
    dict(name="power_wire2", figure="loop.power_mw", max=15, unit="mW"),
]
VALUES = [("range_high", "tt", 7.0, "GHz"), ("range_high", "ss", 5.29, "GHz"), ("range_high", "ff", 9.06, "GHz"),
          ("range_high_wire2", "tt wire_scale=2", 6.85, "GHz"), ("range_high_wire2", "ss wire_scale=2", 5.16, "GHz"),
          ("power", "tt", 3.14, "mW"), ("power_wire2", "tt wire_scale=2", 3.18, "mW"),
          ("lock", "tt", 1.0, ""), ("lock_time", "tt", 7.65, "us"), ("route_clean", "tt", 0.0, "")]


def test_margins_take_the_worse_wire_scale_and_skip_stretch_rows():
    table = {entry["name"]: entry for entry in datasheet.margins(LIMITS, VALUES)}
    assert set(table) == {"range_high", "power", "lock", "route_clean"}
    # no violations against at most 0: a zero limit, no margin in percent, and no wire-scale twin
    assert table["route_clean"]["wire1"] == ("tt", 0.0) and table["route_clean"]["margin"] is None
    # 5.16 GHz at ss with doubled wire loads against at least 4: 29%
    assert table["range_high"]["wire1"] == ("ss", 5.29)
    assert table["range_high"]["wire2"] == ("ss wire_scale=2", 5.16)
    assert table["range_high"]["margin"] == pytest.approx(29.0)
    # 3.18 mW against at most 15: 78.8%
    assert table["power"]["margin"] == pytest.approx(78.8)
    assert table["lock"]["flag"] and table["lock"]["margin"] is None


def test_margins_fail_on_a_missing_twin_row():
    with pytest.raises(DatasheetError):
        datasheet.margins(LIMITS, [row for row in VALUES if row[0] != "power_wire2"])


def test_narrow_names_rows_under_ten_percent_smallest_first():
    table = [dict(name="a", margin=9.0), dict(name="b", margin=50.0), dict(name="c", margin=-5.0),
             dict(name="d", margin=None)]
    assert datasheet.narrow(table) == ["c", "a"]


def test_the_markdown_gives_margin_and_corner():
    text = datasheet.margins_markdown(datasheet.margins(LIMITS, VALUES), "run")
    assert "| Highest frequency | at least 4 GHz | 5.29 GHz (ss) | 5.16 GHz (ss) | 29% |" in text
    assert "pass or fail" in text


# inputs

def test_values_read_with_rows_not_measured(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\nrange_high,tt,7.002,GHz,schematic\n"
                                          "route_clean,tt,,,\n")
    assert datasheet.read_values(path) == [("range_high", "tt", 7.002, "GHz"), ("route_clean", "tt", None, "")]


def test_values_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(DatasheetError):
        datasheet.read_values(write(tmp_path / "a.csv", "row,where,value,unit\nrange_high,tt,seven,GHz\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_values(write(tmp_path / "b.csv", "name,corner,value\nrange_high,tt,7\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_values(write(tmp_path / "c.csv", "row,where,value,unit\n"))


def test_figures_read_from_a_bench_log(tmp_path):
    log = write(tmp_path / "command.log", "[1 s] band 4 at 0.34 V\nfmax_ghz = 7.002\nduty_min_pct = 48.72\n")
    assert datasheet.read_figures(log) == {"fmax_ghz": 7.002, "duty_min_pct": 48.72}


def test_figures_fail_when_missing_or_garbled(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_figures(tmp_path / "command.log")
    with pytest.raises(DatasheetError):
        datasheet.read_figures(write(tmp_path / "a.log", "fmax_ghz = nan\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_figures(write(tmp_path / "b.log", "fmax_ghz = 7 GHz\nfmin_ghz = seven\n"))
    with pytest.raises(DatasheetError):
        datasheet.read_figures(write(tmp_path / "c.log", "no figures here\n"))


def test_spread_gives_least_tt_and_greatest(tmp_path):
    for corner, value in (("tt", 7.0), ("ss", 5.29), ("ff", 9.06)):
        write(tmp_path / "ring" / corner / "command.log", f"fmax_ghz = {value}\n")
    write(tmp_path / "ring" / "ss_wire_scale_2" / "command.log", "fmax_ghz = 5.16\n")
    assert datasheet.spread(datasheet.corner_figures(tmp_path, "ring"), "fmax_ghz") == (5.29, 7.0, 9.06)
    assert datasheet.spread(datasheet.corner_figures(tmp_path, "ring", True), "fmax_ghz") == (5.16, None, 5.16)
    with pytest.raises(DatasheetError):
        datasheet.spread(datasheet.corner_figures(tmp_path, "ring"), "fmin_ghz")
    with pytest.raises(DatasheetError):
        datasheet.corner_figures(tmp_path, "spur")


def test_tables_go_between_their_markers_only():
    text = "head\n<!-- margins -->\nold\n<!-- end margins -->\ntail\n"
    assert datasheet.replace_between(text, "<!-- margins -->", "<!-- end margins -->", "new") == \
        "head\n<!-- margins -->\nnew\n<!-- end margins -->\ntail\n"
    with pytest.raises(DatasheetError):
        datasheet.replace_between("head\n", "<!-- margins -->", "<!-- end margins -->", "new")


def test_margins_follow_the_specification_order_whatever_the_limits_file_order():
    rows = [dict(name="power", figure="loop.power_mw", max=15, unit="mW", about="Power"),
            dict(name="range_low", figure="ring.fmin_ghz", max=2.5, unit="GHz", about="Range"),
            dict(name="spur", figure="spur.reference_spur_dbc", max=-32, unit="dBc", about="Spur")]
    values = [("power", "tt", 3.0, "mW"), ("range_low", "ff", 2.2, "GHz"), ("spur", "ff", -70.0, "dBc")]
    for order in (rows, rows[::-1]):
        assert [entry["name"] for entry in datasheet.margins(order, values)] == ["range_low", "spur", "power"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.margins([dict(name="odd", figure="nobench.x", max=1, about="Odd")], [("odd", "tt", 0.5, "")])


def test_logic_power_is_the_larger_corner_in_either_order(tmp_path):
    write(tmp_path / "a" / "flow" / "tt" / "command.log", "power_slow_uw = 300.0\npower_fast_uw = 920.0\n")
    write(tmp_path / "b" / "flow" / "tt" / "command.log", "power_slow_uw = 920.0\npower_fast_uw = 300.0\n")
    # 920 uW is 0.92 mW
    assert datasheet.logic_power_mw(tmp_path / "a") == pytest.approx(0.92)
    assert datasheet.logic_power_mw(tmp_path / "b") == pytest.approx(0.92)


def test_logic_table_fails_without_the_flow_or_a_figure(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.logic_rst(tmp_path, "run")
    write(tmp_path / "flow" / "tt" / "command.log", "cell_count = 2500\npower_fast_uw = 920.0\n")
    with pytest.raises(DatasheetError, match="cell_area_um2"):
        datasheet.logic_rst(tmp_path, "run")
    with pytest.raises(DatasheetError, match="power_slow_uw"):
        datasheet.logic_power_mw(tmp_path)


def test_own_rows_come_from_the_configuration_and_take_a_window_margin(tmp_path):
    path = tmp_path / "jonspan.toml"
    path.write_text('include = "x.toml"\n[[spec]]\nname = "kpd_lock"\nfigure = "model.kpd_over_icp"\nmin = 0.95\n'
                    'max = 1.05\n[[spec]]\nname = "kpd_lock_wire2"\nfigure = "model.kpd_over_icp"\nmin = 0.95\n'
                    'max = 1.05\nat = {wire_scale = 2}\n')
    rows = datasheet.read_own_rows(path)
    values = [("kpd_lock", "tt", 1.02, True), ("kpd_lock", "ss", 0.97, True),
              ("kpd_lock_wire2", "ss wire_scale=2", 1.04, True)]
    table = datasheet.margins(rows, values)
    # the nearer edge is 1.04 against 1.05: 0.01 of a 0.05 half width, 20%
    assert table[0]["wire1"] == ("ss", 0.97) and table[0]["wire2"] == ("ss wire_scale=2", 1.04)
    assert table[0]["margin"] == pytest.approx(20.0)
    with pytest.raises(OSError):
        datasheet.read_own_rows(tmp_path / "none.toml")


def test_every_bench_of_the_configuration_has_a_place_in_the_results():
    import tomllib
    configuration = tomllib.loads(datasheet.CONFIGURATION.read_text())
    benches = [bench["name"] for bench in configuration["bench"]]
    assert "monitor" in benches
    for name in benches:
        assert name in datasheet.SPECIFICATION_ORDER
        assert name in datasheet.SOURCES
    with pytest.raises(DatasheetError):
        datasheet.specification_rank("nobench.figure")
