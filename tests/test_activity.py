import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from benches import activity
from jonspan.spice import ROOT

CASES = ROOT / "tests" / "cases"
WINDOW = CASES / "activity_window.vcd"
NETLIST = CASES / "activity_netlist.v"
DESIGN = activity.Design(["pair_q", "quarter_q", "spare_q", "state_q", "u_lock_monitor.locked_q"],
                         {"quarter_o": "quarter_q", "u_lock_monitor.locked_o": "u_lock_monitor.locked_q"})
LINE = re.compile(r"set_power_activity -pins \[get_pins \{(.+)/QN\}\] -density (\S+) -duty (\S+)")


def settings(annotation):
    return {match.group(1): (float(match.group(2)), float(match.group(3)))
            for match in map(LINE.fullmatch, annotation.lines)}


def known_window():
    return activity.annotate(activity.read_vcd(WINDOW), activity.read_netlist(NETLIST), DESIGN)


def edited(tmp_path, old, new, count=1):
    text = WINDOW.read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.vcd"
    path.write_text(text.replace(old, new, count))
    return path


def test_densities_and_duties_of_the_known_window():
    # 20 ns: pair_q[1] toggles every 2 ns and is high half the time, pair_q[0] toggles at 4 and 12 ns, quarter_q
    # is high from 5 to 10 ns and locked_q from 14 ns on. Densities per ps, duties at QN.
    values = settings(known_window())
    assert values["pair_q\\[1\\]$_DFF_PN0_"] == pytest.approx((5e-4, 0.5), rel=1e-6)
    assert values["pair_q\\[0\\]$_DFF_PN0_"] == pytest.approx((1e-4, 0.6), rel=1e-6)
    assert values["quarter_o$_DFF_PN0_"] == pytest.approx((1e-4, 0.75), rel=1e-6)
    assert values["u_lock_monitor.locked_o$_DFFE_PN0P_"] == pytest.approx((5e-5, 0.7), rel=1e-6)


def test_window_and_reference_cycles():
    trace = activity.read_vcd(WINDOW)
    assert trace.length == pytest.approx(20e-9)
    assert activity.reference_cycles(trace) == 5
    assert ("clk_ref", None) not in trace.toggles


def test_registers_without_a_cell_are_left_out_and_listed():
    annotation = known_window()
    assert (annotation.annotated, annotation.flops) == (4, 7)
    # state_q[0] resets to 1 and state_q[2] is beyond the RTL's two bits, so the register is re-encoded
    assert annotation.unmatched == ["state_q[0]$_DFF_PN1_", "state_q[1]$_DFF_PN0_", "state_q[2]$_DFF_PN0_"]
    assert annotation.uncovered == ["spare_q", "state_q[1:0]"]
    assert not any("spare_q" in line or "state_q" in line for line in annotation.lines)
    text = activity.tcl(annotation, activity.read_vcd(WINDOW), {"target_hz": 4e9, "ndiv": 16})
    assert "# 4 of 7 flops annotated" in text
    assert re.search(r"^# RTL bits without a cell of their own: spare_q state_q\[1:0\]$", text, re.M)


def test_missing_vcd_fails(tmp_path):
    with pytest.raises(activity.ActivityError, match="no VCD"):
        activity.read_vcd(tmp_path / "calibration.vcd")


@pytest.mark.parametrize("old, new", [
    ("#13000\n", "#130a0\n"),
    ("b10 #\n", "b1q0 #\n"),
    ("b10 #\n", "b110 #\n"),
    ("1$\n", "1+\n"),
    ("#9000\n", "#900\n"),
    ("0$\n", "x$\n"),
    ("$enddefinitions $end\n", ""),
    ("$timescale\n\t1ps\n$end\n", "$timescale\n\t3ps\n$end\n"),
    ("$dumpoff\n", ""),
])
def test_garbled_vcd_fails(tmp_path, old, new):
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(edited(tmp_path, old, new))


def test_truncated_vcd_fails(tmp_path):
    text = WINDOW.read_text()
    path = tmp_path / "truncated.vcd"
    path.write_text(text[:text.index("#20000")])
    with pytest.raises(activity.ActivityError, match="never closed"):
        activity.read_vcd(path)
    path.write_text(text[:text.index("$var reg 1 $")])
    with pytest.raises(activity.ActivityError):
        activity.read_vcd(path)


def test_locked_that_never_rises_fails(tmp_path):
    with pytest.raises(activity.ActivityError, match="locked never rises"):
        activity.read_vcd(edited(tmp_path, "1'\n", ""))


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(activity.ActivityError, match="no netlist"):
        activity.read_netlist(tmp_path / "6_final.v")
    empty = tmp_path / "empty.v"
    empty.write_text("module pll_ctrl (a);\n  input a;\nendmodule\n")
    with pytest.raises(activity.ActivityError, match="no flops"):
        activity.read_netlist(empty)
    assert activity.main([str(tmp_path / "out"), "--netlist", str(tmp_path / "6_final.v")]) == 1
    assert not (tmp_path / "out" / "activity.tcl").exists()


def test_registers_and_aliases_of_the_rtl():
    design = activity.read_rtl()
    for name in ("rst_sync_q", "band_q", "u_freq_counter.rise_gray_q", "u_lock_monitor.history_q",
                 "u_sequencer.fail_q", "u_pump_trim.state_q"):
        assert name in design.registers
    assert design.aliases["band_o"] == "band_q"
    assert design.aliases["u_sequencer.cal_fail_o"] == "u_sequencer.fail_q"
    assert design.aliases["u_lock_monitor.locked_o"] == "u_lock_monitor.locked_q"
    # lock_monitor compares with <= in an assign, which is no register
    assert not any(name.endswith(("scaled_lock", "near")) for name in design.registers)
    assert len(design.registers) == len(set(design.registers))


def test_density_unit_in_openroad(tmp_path):
    # OpenSTA reads a pin's density back in transitions per second: 2 transitions in 20 ns are 1e8 /s
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7"
    libraries = platform / "lib" / "NLDM"
    commands = tmp_path / "activity.tcl"
    commands.write_text(activity.tcl(known_window(), activity.read_vcd(WINDOW), {"target_hz": 4e9, "ndiv": 16}))
    script = tmp_path / "density.tcl"
    script.write_text("\n".join([
        f"read_lef {platform / 'lef' / 'asap7_tech_1x_201209.lef'}",
        f"read_lef {platform / 'lef' / 'asap7sc7p5t_28_R_1x_220121a.lef'}",
        f"read_liberty {libraries / 'asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib'}",
        f"read_liberty {libraries / 'asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz'}",
        f"read_verilog {NETLIST}",
        "link_design pll_ctrl",
        "create_clock -name clk_ref -period 4000 [get_ports clk_ref_i]",
        f"source {commands}",
        "foreach bit {0 1} {",
        "  puts \"activity $bit [get_property [get_pins \"pair_q\\\\\\[$bit\\\\\\]\\$_DFF_PN0_/QN\"] activity]\"",
        "}",
        "",
    ]))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                         text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    read = {int(bit): (float(density), float(duty))
            for bit, density, duty in re.findall(r"^activity (\d) (\S+) (\S+) user$", run.stdout, re.M)}
    assert read.keys() == {0, 1}, run.stdout + run.stderr
    assert read[0] == pytest.approx((1e8, 0.6), rel=1e-5)
    assert read[1] == pytest.approx((5e8, 0.5), rel=1e-5)


def test_one_calibration_to_lock_in_icarus(tmp_path):
    design = activity.read_rtl()
    vcd, result = activity.simulate(tmp_path, design)
    trace = activity.read_vcd(vcd)
    assert result["ndiv"] == 16 and result["locked"] and not result["cal_fail"]
    period = 4e-9
    # The window ends one reference cycle after locked rises, and reset is released half a cycle before an edge
    assert trace.rises[("u_lock_monitor.locked_q", None)] == 1
    assert trace.high[("u_lock_monitor.locked_q", None)] == pytest.approx(period, rel=1e-9)
    assert trace.length == pytest.approx((activity.reference_cycles(trace) + 0.5) * period, rel=1e-9)
    assert trace.toggles[("rst_sync_q", 0)] == trace.toggles[("rst_sync_q", 1)] == 1
    assert trace.initial[("band_q", 3)] == "1" and trace.initial[("trim_q", 0)] == "1"


def test_rtl_that_does_not_build_fails(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "regs.sv").write_text((rtl / "regs.sv").read_text().replace("endmodule", ""))
    with pytest.raises(activity.ActivityError):
        activity.simulate(tmp_path / "run", activity.read_rtl(ROOT / "rtl"), rtl)
