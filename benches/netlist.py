"""Generic netlist of pll_ctrl from Yosys: its cell count, and the flops behind its analog controls."""

import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

from jonspan.spice import ROOT

RTL = ROOT / "rtl"
YOSYS = "yosys"
TOP = "pll_ctrl"
CONTROLS = {"band_o": 4, "trim_o": 4, "clamp_o": 2, "pfd_en_o": 1, "mon_en_o": 1, "mon_lane_o": 2,
            "mon_sel_o": 3, "mon_code_o": 7, "mon_zero_o": 1, "mon_sample_o": 1}
CELL_LIMIT = 4000


class NetlistError(RuntimeError):
    pass


def script(sources, top):
    files = " ".join(str(path) for path in sources)
    return (f"read_slang --keep-hierarchy {files} --top {top}; synth -top {top}; "
            f"tee -o stat.txt stat; write_json netlist.json")


def synthesise(folder, sources=None, top=TOP, yosys=YOSYS):
    """Generic synthesis with the hierarchy kept; returns the parsed netlist and the stat report."""
    sources = sorted(RTL.glob("*.sv")) if sources is None else list(sources)
    if not sources:
        raise NetlistError("no SystemVerilog sources to synthesise")
    if shutil.which(yosys) is None:
        raise NetlistError(f"{yosys} is not on the path")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("stat.txt", "netlist.json"):
        (folder / name).unlink(missing_ok=True)
    run = subprocess.run([yosys, "-q", "-p", script(sources, top)], cwd=folder, capture_output=True, text=True,
                         timeout=900)
    (folder / "yosys.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise NetlistError(f"yosys failed on {top}:\n{(run.stdout + run.stderr)[-3000:]}")
    try:
        netlist = read_netlist((folder / "netlist.json").read_text(), top)
        stat = (folder / "stat.txt").read_text()
    except OSError as error:
        raise NetlistError(f"yosys wrote no netlist or report: {error}") from error
    return netlist, stat


def read_netlist(text, top):
    try:
        netlist = json.loads(text)
        modules = netlist["modules"]
        modules[top]["ports"]
    except (ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"the netlist has no module {top} with ports: {error}") from error
    return netlist


def cell_count(stat):
    """Generic cells of the whole hierarchy from Yosys's stat report."""
    section = re.search(r"^=== design hierarchy ===$(.*)", stat, re.M | re.S)
    if not section:
        raise NetlistError("the stat report has no design hierarchy section")
    total = re.search(r"^\s+(\d+) cells$", section.group(1), re.M)
    if not total:
        raise NetlistError("the stat report's design hierarchy gives no cell count")
    return int(total.group(1))


def is_flop(cell_type):
    return cell_type.startswith(("$_DFF", "$_SDFF", "$_ALDFF")) or cell_type in ("$dff", "$adff", "$dffe", "$adffe")


def drivers(module):
    """Output bit of any cell in module -> (cell name, cell type, pin, index in the pin)."""
    found = {}
    for name, cell in module["cells"].items():
        for pin, direction in cell.get("port_directions", {}).items():
            if direction != "output":
                continue
            for index, bit in enumerate(cell["connections"].get(pin, [])):
                if isinstance(bit, int):
                    found[bit] = (name, cell["type"], pin, index)
    return found


def trace(netlist, module_name, bit, path=()):
    """What drives bit in module_name: ('flop', where) or ('other', what), looking through instances."""
    modules = netlist["modules"]
    module = modules[module_name]
    where = "/".join([path[0][0]] + [instance for _, instance in path]) if path else module_name
    if not isinstance(bit, int):
        return "other", f"constant {bit} in {where}"
    driver = drivers(module).get(bit)
    if driver is None:
        for port, entry in module["ports"].items():
            if entry["direction"] == "input" and bit in entry["bits"]:
                if not path:
                    return "other", f"input {port} of {module_name}"
                parent_name, instance, parent_path = path_parent(netlist, path)
                connection = modules[parent_name]["cells"][instance]["connections"][port]
                return trace(netlist, parent_name, connection[entry["bits"].index(bit)], parent_path)
        return "other", f"an undriven net in {where}"
    name, cell_type, pin, index = driver
    if is_flop(cell_type):
        return ("flop", f"{where}/{name}") if pin == "Q" else ("other", f"pin {pin} of flop {name} in {where}")
    if cell_type in modules:
        inner = modules[cell_type]["ports"][pin]["bits"][index]
        return trace(netlist, cell_type, inner, path + ((module_name, name),))
    return "other", f"{cell_type} {name} in {where}"


def path_parent(netlist, path):
    *outer, (parent_name, instance) = path
    return parent_name, instance, tuple(outer)


def unregistered(netlist, top=TOP, ports=CONTROLS):
    """(port, bit, driver) for every bit of the ports that no flop output drives directly."""
    module = netlist["modules"][top]
    misses = []
    for port, width in ports.items():
        entry = module["ports"].get(port)
        if entry is None or entry["direction"] != "output" or len(entry["bits"]) != width:
            raise NetlistError(f"{top} has no {width}-bit output {port}")
        for index, bit in enumerate(entry["bits"]):
            kind, what = trace(netlist, top, bit)
            if kind != "flop":
                misses.append((port, index, what))
    return misses


def main():
    folder = ROOT / "build" / "netlist"
    try:
        netlist, stat = synthesise(folder)
        cells = cell_count(stat)
        misses = unregistered(netlist)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    for port, index, what in misses:
        print(f"{port}[{index}] is driven by {what}", file=sys.stderr)
    print(f"netlist: yosys -p \"{script(['rtl/*.sv'], TOP)}\" (generic cells, hierarchy kept)", file=sys.stderr)
    print(f"generic_cells = {cells}")
    print(f"unregistered_control_bits = {len(misses)}")
    return int(cells > CELL_LIMIT or bool(misses))


if __name__ == "__main__":
    sys.exit(main())
