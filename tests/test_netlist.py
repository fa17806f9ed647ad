import shutil
import subprocess

import pytest

from benches import netlist
from jonspan.spice import ROOT

CASES = ROOT / "tests" / "cases"
CASE_PORTS = {"flop_o": 2, "inner_o": 1, "through_o": 1, "gate_o": 1, "wire_o": 1, "constant_o": 1}


def test_pll_ctrl_fits_and_registers_its_controls(tmp_path):
    design, stat = netlist.synthesise(tmp_path)
    cells = netlist.cell_count(stat)
    print(f"pll_ctrl: {cells} generic cells (yosys synth after read_slang, hierarchy kept)")
    assert cells <= netlist.CELL_LIMIT
    assert netlist.unregistered(design) == []


def test_known_drivers(tmp_path):
    design, stat = netlist.synthesise(tmp_path, [CASES / "netlist_outputs.sv"], top="netlist_outputs")
    misses = netlist.unregistered(design, "netlist_outputs", CASE_PORTS)
    assert sorted((port, index) for port, index, _ in misses) == [("constant_o", 0), ("gate_o", 0), ("wire_o", 0)]
    drivers = {port: what for port, _, what in misses}
    assert drivers["wire_o"] == "input a_i of netlist_outputs"
    assert drivers["constant_o"].startswith("constant")
    assert netlist.cell_count(stat) > 3


def test_trim_override_after_its_flop_is_reported(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    patch = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(CASES / "trim_override_after_flop.patch")],
                           capture_output=True, text=True)
    assert patch.returncode == 0, patch.stdout + patch.stderr
    design, _ = netlist.synthesise(tmp_path / "build", sorted((copy / "rtl").glob("*.sv")))
    misses = netlist.unregistered(design)
    assert [(port, index) for port, index, _ in misses] == [("trim_o", index) for index in range(4)]


def test_missing_yosys_fails(tmp_path):
    with pytest.raises(netlist.NetlistError, match="not on the path"):
        netlist.synthesise(tmp_path, yosys="nokit-yosys")


def test_rtl_that_does_not_build_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken (input logic a_i, output logic y_o);\n  assign y_o = a_i\nendmodule\n")
    with pytest.raises(netlist.NetlistError, match="yosys failed"):
        netlist.synthesise(tmp_path, [broken], top="broken")


def test_garbled_netlist_and_report_fail():
    with pytest.raises(netlist.NetlistError):
        netlist.read_netlist('{"modules": {"pll_ctrl": {"cells": {}', "pll_ctrl")
    with pytest.raises(netlist.NetlistError):
        netlist.read_netlist('{"modules": {"other": {"ports": {}}}}', "pll_ctrl")
    with pytest.raises(netlist.NetlistError):
        netlist.cell_count("=== pll_ctrl ===\n     3636 cells\n")
    with pytest.raises(netlist.NetlistError):
        netlist.cell_count("=== design hierarchy ===\n     cells\n")
    with pytest.raises(netlist.NetlistError):
        netlist.unregistered({"modules": {"pll_ctrl": {"ports": {}, "cells": {}}}})


def test_cell_count_reads_the_hierarchy_total():
    stat = ("=== regs ===\n\n       80 cells\n=== pll_ctrl ===\n\n       24 cells\n"
            "=== design hierarchy ===\n\n     3636 cells\n      285   $_ANDNOT_\n")
    assert netlist.cell_count(stat) == 3636
