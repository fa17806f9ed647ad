"""Logic bench: pll_ctrl in Icarus under cocotb around the ring's event model, and the reset test."""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

from jonspan.cputime import total_seconds
from jonspan.design import FREF
from jonspan.spice import ROOT

RTL = ROOT / "rtl"
HERE = ROOT / "benches" / "logic"
SOURCES = ["pll_ctrl_pkg.sv", "freq_counter.sv", "lock_monitor.sv", "band_search.sv", "pump_trim.sv",
           "sequencer.sv", "regs.sv", "spacing_monitor_ctrl.sv", "pll_ctrl.sv"]
EXPECTED = ["corners", "reference_sweep", "unreachable", "restart", "monitor", "kvco_sweep", "registers",
            "acquisition_fast", "acquisition_slow", "acquisition_stopped", "spacing_read", "spacing_held_off"]
# Reads of the phase-spacing monitor: two of all four lanes, each with a planted +3 ps and -3 ps error, and
# one of the lane with the -3 ps error after a restart
SPACING_READS = 3
SPACING_LANES = 4


class BenchError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


def output_dir():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def sources(rtl=RTL):
    return [rtl / name for name in SOURCES]


def run_cocotb(folder, rtl=RTL, cases=None):
    """Build and run the cocotb testbench, or only some of its cases; returns the results it wrote."""
    from cocotb_tools.runner import get_results, get_runner

    results = folder / "logic_results.json"
    results.unlink(missing_ok=True)
    runner = get_runner("icarus")
    runner.build(sources=sources(rtl) + [HERE / "logic_tb.sv"], hdl_toplevel="logic_tb",
                 build_dir=folder / "sim", build_args=["-g2012"], timescale=("1ns", "1fs"),
                 always=True, log_file=folder / "build.log")
    xml = runner.test(test_module="cocotb_logic", hdl_toplevel="logic_tb", test_dir=HERE,
                      build_dir=folder / "sim", extra_env={"LOGIC_RESULTS": str(results),
                                                           "PYTHONPATH": f"{HERE}:{ROOT}"},
                      log_file=folder / "cocotb.log", seed=1, results_xml=str(folder / "results.xml"),
                      testcase=list(cases) + ["report"] if cases else None)
    tests, failed = get_results(xml)
    if failed:
        raise BenchError(f"{failed} of {tests} cocotb tests did not run to the end (see {folder / 'cocotb.log'})")
    if not results.exists():
        raise BenchError("the cocotb testbench wrote no results")
    data = json.loads(results.read_text())
    missing = [name for name in (cases or EXPECTED) if name not in data["done"]]
    if missing:
        raise BenchError(f"cocotb cases did not finish: {', '.join(missing)}")
    return data


def parse_reset(text):
    """reset_unknown_outputs from the reset test's output, which must also show its checks."""
    unknown = re.search(r"^reset_unknown_outputs = (\d+)$", text, re.M)
    checks = re.search(r"^reset_checks = (\d+)$", text, re.M)
    if not unknown or not checks or int(checks.group(1)) == 0:
        raise BenchError("the reset test printed no result")
    return int(unknown.group(1))


def run_reset(folder, rtl=RTL):
    binary = folder / "reset_tb.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(path) for path in sources(rtl)]
                           + [str(HERE / "reset_tb.sv")], capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed on the reset test:\n{build.stderr}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp failed on the reset test:\n{run.stderr}")
    return parse_reset(run.stdout)


def figures(data, unknown):
    detect = data["detect"]
    loop_gain = data["loop_gain"]
    if not detect or not loop_gain:
        raise BenchError("the monitor or the trim gave no figure")
    if not data.get("settle"):
        raise BenchError("no bracket count was checked for the clamp's settling")
    worst_name, worst = max(loop_gain, key=lambda item: abs(item[1]))
    spacing = data.get("spacing", [])
    if len(spacing) != SPACING_READS:
        raise BenchError(f"{len(spacing)} reads of the phase-spacing monitor were checked, not {SPACING_READS}")
    whole = [read for read in spacing if read.get("lanes") == SPACING_LANES]
    if not whole:
        raise BenchError("no read of all four lanes of the phase-spacing monitor was checked")
    return {
        "failures": data["failures"],
        "unreachable_reported": int(bool(data["unreachable"]) and all(data["unreachable"])),
        "loop_gain_error_pct": round(abs(worst) * 100, 2),
        "monitor_detect_cycles": max(detect),
        "monitor_false_flags": data["false_flags"],
        "reset_unknown_outputs": unknown,
        "spacing_false_flags": sum(read["false_flags"] for read in spacing),
        "spacing_planted_flagged": min(read["planted_flagged"] for read in whole),
        "spacing_read_us": round(max(read["cycles"] for read in whole) * 1e6 / FREF, 3),
    }, worst_name


def main():
    started = time.time()
    folder = output_dir()
    try:
        data = run_cocotb(folder)
        unknown = run_reset(folder)
        values, worst_name = figures(data, unknown)
    except Exception as error:
        log(f"logic bench: {error}")
        return 1
    for message in data["messages"]:
        log(f"failed: {message}")
    log(f"loop gain error worst at {worst_name} (model curves, RTL trim, pump currents from "
        f"benches/logic/pump_currents.csv)")
    inside = [(name, error) for name, error in data["loop_gain"] if not re.search(r"trim (0|15)$", name)]
    if inside:
        name, error = max(inside, key=lambda item: abs(item[1]))
        log(f"loop gain error with the trim inside its span {abs(error) * 100:.2f}% at {name}")
    for name, value in values.items():
        print(f"{name} = {value}")
    for name, cycles in data.get("acquisition", []):
        log(f"{name}: lol after {cycles} reference cycles from Close (RTL cycles, model ring)")
    name, index, offset = max(data["settle"], key=lambda item: item[2])
    log(f"largest vtune offset at the start of a bracket count {offset * 1e3:.3f} mV, count {index} at {name} "
        f"(model ring, settling fitted to the clamp settling runs at its corner)")
    for read in data["spacing"]:
        log(f"{read['name']}: {read['lanes']} lane(s) in {read['cycles']} reference cycles, "
            f"{read['cycles'] * 1e6 / FREF:.2f} us; errors within {read['worst_ps']:.3f} ps of the model's "
            f"spacings; {read['planted_flagged']} planted errors flagged, {read['false_flags']} false flags "
            f"(RTL, model monitor)")
    if data.get("lock"):
        name, close, locked = max(data["lock"], key=lambda item: item[2])
        log(f"longest lock from a write of N: Close after {close} and locked after {locked} reference cycles "
            f"at {name} (RTL cycles, model ring)")
    log(f"logic bench: RTL in Icarus with cocotb, ring model from benches/logic/ring_curves.csv, "
        f"{total_seconds():.1f} s CPU, {time.time() - started:.1f} s wall")
    print(f"cpu_s = {total_seconds():.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
