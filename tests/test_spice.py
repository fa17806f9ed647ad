import os
from types import SimpleNamespace

import numpy as np
import pytest

from jonspan import spice
from jonspan.spice import (Corner, Interactive, Session, SimulationError, log_errors, read_table, reached_time,
                           standalone_header, values)


def approx(expected, rel=1e-6, abs=0.0):
    """pytest.approx without its default 1e-12 absolute tolerance, which would hide errors in pF and ps."""
    return pytest.approx(expected, rel=rel, abs=abs)


def write_table(path, rows, digits=10):
    path.write_text("".join("".join(f" {value:.{digits}e}" for value in row) + " \n" for row in rows))
    return path


# log values
def test_values_of_a_log():
    log = "No. of Data Rows : 108\nva                  =  5.000000e-01\n i_up = -4.0e-05 \nVB = 3\n"
    assert values(log) == {"va": 0.5, "i_up": -4.0e-05, "vb": 3.0}


def test_values_keep_the_last_line_of_a_name():
    assert values("x = 1.0\nx = 2.0\n")["x"] == 2.0
    assert values("x = 2.0\nx = 1.0\n")["x"] == 1.0


def test_values_skip_lines_that_are_not_values():
    log = "tdiff = 1.0e-09 targ= 2.0e-09 trig= 1.0e-09\nDoing analysis at TEMP = 27.000000\nv(a) = 1\n"
    assert values(log) == {}


@pytest.mark.parametrize("line", ["x = 1.2.3", "x = 1.0e", "x = inf", "x = nan", "x = failed", "x =", "x = -"])
def test_a_garbled_value_raises(line):
    with pytest.raises(SimulationError, match="value x"):
        values(f"{line}\n")


@pytest.mark.parametrize("line", ["x = 1.2.3", "x = 1.0e", "x = nan"])
def test_a_later_garbled_line_does_not_fall_back(line):
    with pytest.raises(SimulationError):
        values(f"x = 1.0\n{line}\n")


def test_reached_time():
    assert reached_time("stop_reached = 1.0e-09\nstop_reached = 2.0e-09\n") == 2.0e-09
    assert reached_time("stop_reached = 2.0e-09\nstop_reached = 1.0e-09\n") == 1.0e-09
    assert reached_time("no such line\n") is None
    for garbled in ("nan", "1.0e", "1.0.0"):
        with pytest.raises(SimulationError):
            reached_time(f"stop_reached = {garbled}\n")


def test_log_errors():
    log = ("Note: Simulation executed\nError: measure  vb  find(AT) : out of interval\n"
           "doAnalyses: TRAN:  Timestep too small\nreltol = 1e-3\nerror = 0.1\n")
    assert log_errors(log) == ["Error: measure  vb  find(AT) : out of interval",
                               "doAnalyses: TRAN:  Timestep too small"]
    assert log_errors("Note: Simulation executed from .control section\n") == []


# wrdata tables
def test_table_of_two_pairs(tmp_path):
    rows = [(0.0, -1.0, 0.0, 1e-3), (1e-13, -0.9998, 1e-13, 0.9998e-3), (2e-13, -0.9996, 2e-13, 0.9996e-3)]
    (time, first), (_, second) = read_table(write_table(tmp_path / "t.txt", rows))
    assert time == approx([0.0, 1e-13, 2e-13], abs=1e-20)
    assert first == approx([-1.0, -0.9998, -0.9996])
    assert second == approx([1e-3, 0.9998e-3, 0.9996e-3])


def test_table_of_one_row(tmp_path):
    ((time, value),) = read_table(write_table(tmp_path / "t.txt", [(1e-9, 0.35)]))
    assert time.shape == (1,) and value == approx([0.35])


def test_table_cut_short_raises(tmp_path):
    path = write_table(tmp_path / "t.txt", [(0.0, 0.1), (1e-12, 0.2), (2e-12, 0.31)])
    text = path.read_text()
    for cut in (1, 2, 5, 8):
        path.write_text(text[:-cut])
        with pytest.raises(SimulationError, match="cut short") as error:
            read_table(path)
        assert str(path) in str(error.value)


@pytest.mark.parametrize("text, where", [
    (" 0.0e+00 1.0e+00\n 1.0e-12 2.0e+00 3.0e+00\n", "line 2"),
    (" 0.0e+00 1.0e+00\n 1.0e-12\n", "line 2"),
    (" 0.0e+00 1.0e+00\n\n 2.0e-12 2.0e+00\n", "line 2"),
    (" 0.0e+00 1.0e+00\n 1.0e-12 2.0x+00\n", "line 2"),
    (" 0.0e+00 1.0e+00\n 1.0e-12 nan\n", "line 2"),
    (" 0.0e+00 inf\n 1.0e-12 1.0e+00\n", "line 1"),
    ("# time value\n 0.0e+00 1.0e+00\n", "line 1"),
    (" 0.0e+00 1.0e+00 2.0e+00\n", "line 1"),
    ("\n", "line 1"),
])
def test_garbled_table_names_file_and_line(tmp_path, text, where):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(SimulationError) as error:
        read_table(path)
    assert str(path) in str(error.value) and where in str(error.value)


def test_missing_or_empty_table_raises(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        read_table(tmp_path / "none.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(SimulationError, match="empty"):
        read_table(tmp_path / "empty.txt")


# corners and the sign-off environment
def test_unknown_process_raises():
    with pytest.raises(SimulationError, match="nokit"):
        standalone_header(Corner("odd", "nokit", 0.7, 27.0))


def test_corner_table_holds_the_three_corners():
    table = spice.corner_table()
    assert {"tt", "ss", "ff"} <= set(table)
    assert all(table[name]["process"] in spice.MODEL_FILES for name in ("tt", "ss", "ff"))


def test_unknown_corner_raises():
    with pytest.raises(SimulationError, match="unknown corner"):
        Session("probe", [], corner="nokit")


def signoff_environment(monkeypatch, tmp_path, **changes):
    header = tmp_path / "header.sp"
    header.write_text("* header\n.param wire_cap=0\n")
    netlist = tmp_path / "cells.sp"
    netlist.write_text("* cells\n")
    environment = dict(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="0.7", SIGNOFF_TEMP="27",
                       SIGNOFF_WIRE_SCALE="2")
    environment.update(changes)
    for key, value in environment.items():
        if value is None:
            monkeypatch.delenv(key, raising=False)
        else:
            monkeypatch.setenv(key, value)


def test_signoff_environment(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    session = Session("probe", [])
    assert session.under_signoff
    assert (session.corner.name, session.corner.vdd, session.corner.temp) == ("tt", 0.7, 27.0)
    assert session.corner["wire_scale"] == 2.0


@pytest.mark.parametrize("changes", [
    {"SIGNOFF_VDD": "0.7x"}, {"SIGNOFF_VDD": "nan"}, {"SIGNOFF_TEMP": None}, {"SIGNOFF_CORNER": ""},
    {"SIGNOFF_WIRE_SCALE": "inf"}, {"SIGNOFF_DIR": None},
])
def test_garbled_signoff_environment_raises(monkeypatch, tmp_path, changes):
    signoff_environment(monkeypatch, tmp_path, **changes)
    with pytest.raises(SimulationError):
        Session("probe", [])


def test_missing_signoff_netlist_raises(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path, SIGNOFF_NETLIST=str(tmp_path / "none.sp"))
    with pytest.raises(SimulationError, match="none.sp"):
        Session("probe", [])


# a real ngspice run through the session
DECK = """V1 a 0 pwl(0 0 1n 0.7)
R1 a b 1k
C1 b 0 {c}
.control
tran 10p 1n
meas tran vb find v(b) at=0.9n
let stop_reached = {stop}
print stop_reached
.endc"""


def test_run_and_read_values(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    session = Session("probe", [])
    found = values(session.run("rc", DECK.format(c="1p", stop="time[length(time)-1]"), stop_time=1e-9))
    assert found["stop_reached"] == approx(1e-9)

    # ramp of 0.7 V/ns into RC = 1 ns, at 0.9 ns
    tau, slope, at = 1e-9, 0.7e9, 0.9e-9
    assert found["vb"] == approx(slope * (at - tau * (1 - np.exp(-at / tau))), rel=1e-3)


def test_a_repeated_run_adds_its_cpu(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    session = Session("probe", [])
    deck = DECK.format(c="1p", stop="time[length(time)-1]")
    session.run("rc", deck, stop_time=1e-9)
    first = session.cpu["rc"]
    session.run("rc", deck, stop_time=1e-9)
    assert session.cpu["rc"] > first > 0


def test_run_that_stops_early_raises(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    session = Session("probe", [])
    with pytest.raises(SimulationError, match="stopped"):
        session.run("early", DECK.format(c="1p", stop="0.5n"), stop_time=1e-9)


def test_run_with_an_error_raises(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    session = Session("probe", [])
    with pytest.raises(SimulationError, match="rc_error"):
        session.run("rc_error", DECK.format(c="1p", stop="1n").replace("at=0.9n", "at=5n"))


def test_a_run_with_its_own_netlist_leaves_the_sessions_alone(monkeypatch, tmp_path):
    signoff_environment(monkeypatch, tmp_path)
    session = Session("probe", [])
    other = tmp_path / "draw.sp"
    # the other netlist sets the capacitor: 2 pF against the deck's 1 pF, and the session's holds none
    other.write_text("* a draw\n.param cdraw=2p\n")
    found = values(session.run("own", DECK.format(c="{cdraw}", stop="time[length(time)-1]"), stop_time=1e-9,
                               netlist=other))
    tau, slope, at = 2e-9, 0.7e9, 0.9e-9
    assert found["vb"] == approx(slope * (at - tau * (1 - np.exp(-at / tau))), rel=1e-3)
    assert session.netlist == tmp_path / "cells.sp"
    assert f".include {other}" in session.path("own.sp").read_text()
    with pytest.raises(SimulationError):
        session.run("session", DECK.format(c="{cdraw}", stop="time[length(time)-1]"), stop_time=1e-9)


@pytest.mark.parametrize("stop_time", [float("nan"), 0.0, -1e-9, "1n"])
def test_run_with_a_bad_stop_time_raises(monkeypatch, tmp_path, stop_time):
    signoff_environment(monkeypatch, tmp_path)
    with pytest.raises(SimulationError, match="stop time"):
        Session("probe", []).run("rc", DECK.format(c="1p", stop="time[length(time)-1]"), stop_time=stop_time)


def test_crossing_overrides_read_every_name_and_value():
    from jonspan.spice import crossing_overrides
    assert crossing_overrides("temp=-40, vdd=0.665,res_scale=0.8") == {"temp": -40.0, "vdd": 0.665, "res_scale": 0.8}
    assert crossing_overrides("") == {}


def test_crossing_overrides_refuse_garbled_items():
    from jonspan.spice import SimulationError, crossing_overrides
    for text in ("temp", "=5", "temp=cold", "vdd=nan"):
        with pytest.raises(SimulationError):
            crossing_overrides(text)


def test_session_moves_the_corner_to_the_crossing(monkeypatch, tmp_path):
    from jonspan import spice
    monkeypatch.setenv("PDK_ROOT", "/opt/pdk")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("JONSPAN_AT", "temp=125,vdd=0.665")
    monkeypatch.setattr(spice, "ROOT", tmp_path)
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "pfd.sp").write_text("* pfd\n")
    session = spice.Session("crossing", ["pfd"], corner="ff")
    assert (session.corner.process, session.corner.vdd, session.corner.temp) == ("ff", 0.665, 125.0)
    assert session.corner["res_scale"] == 0.8
    assert ".temp 125" in session.header_text and ".param vdd=0.665" in session.header_text


def pipe_session(tmp_path):
    return SimpleNamespace(folder=tmp_path, env=dict(os.environ), cpu={},
                           deck=lambda body, includes=(): "* pipe test\n" + body + "\n.end\n")


RC_DECK = """V1 in 0 dc 1
R1 in out 1k
C1 out 0 1p
.tran 1p 20n 0 20p uic
"""


def test_interactive_run_stops_alters_and_resumes(tmp_path):
    session = pipe_session(tmp_path)
    run = Interactive(session, "rc", RC_DECK)
    try:
        first = run.advance(5e-9)
        assert 5e-9 < first < 5.05e-9
        run.command("alter V1 dc = 0")
        second = run.advance(15e-9)
        run.command("wrdata rc.txt v(out)")
    finally:
        run.close()
    assert second > 15e-9
    (time, out), = read_table(tmp_path / "rc.txt")
    # charged towards 1 V with 1 ns, then discharged from the alter on
    assert np.interp(4.9e-9, time, out) == pytest.approx(1 - np.exp(-4.9), abs=2e-3)
    assert np.interp(14e-9, time, out) == pytest.approx(np.exp(-(14e-9 - first) / 1e-9), abs=2e-3)
    assert session.cpu["rc"] > 0
    assert "stop_reached" in (tmp_path / "rc.log").read_text()


def test_interactive_run_fails_on_an_error_and_on_a_short_run(tmp_path):
    session = pipe_session(tmp_path)
    run = Interactive(session, "bad", RC_DECK)
    with pytest.raises(SimulationError):
        run.command("alter Rnone = 5")
    run = Interactive(session, "short", RC_DECK.replace("20n 0 20p", "3n 0 20p"))
    with pytest.raises(SimulationError):
        run.advance(5e-9)
    run.close(check=False)
