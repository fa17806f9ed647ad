"""Supply pushing of the whole IP at the 4.0 GHz lock point with vtune held on the filter, split by path."""

import argparse
import csv
import fnmatch
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from benches.loop import (CELLS, EDGE, FAILURES, HELD_NODES, HOLD_OHMS, OPEN_OHMS, POWER_UP, RESET_TRIM,
                          bias_hold_lines, bias_operating_point, core_instance, fitted_block, header_hold_lines, log,
                          preset_lines, transistor_run)
from jonspan import lockpoint, pump
from jonspan.cputime import cpu_seconds, total_seconds
from jonspan.design import LOCK_HZ
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import ROOT, Session, SimulationError, read_table

LANE = "lane0_ph0"
CORE = "jonspan_core"
CORE_FILE = ROOT / "circuits" / f"{CORE}.sp"

# Supply paths
# A row moves every terminal on the given net of the matching devices in the matching instances' cell onto a
# supply node of the path's own. A terminal goes to the first row that takes it, and whatever no row takes
# stays on the IP's vdd, which is the rest path. Names are globs, matched without regard to case, and a row that
# takes no terminal is an error.
# The fixed fingers' path holds their whole bias chain on vdd: the stack, the diode and the RC's capacitor. The
# leg under the diode has no vdd terminal, and its gate is the bias block's vhi, so what reaches it through the
# gate's reference stays in the rest.
PATH_RULES = (
    # path, instance, device, net
    ("header_fixed", "xring", "nhf*", "vdd"),
    ("header_fixed", "xring", "nhd*", "vdd"),
    ("header_fixed", "xring", "cfix", "vdd"),
    ("header_tuned", "xring", "nht*", "vdd"),
    ("ring", "xring", "*", "vdd"),
    ("lane_buffers", "xbuffer*", "*", "vdd"),
    ("filter_return", "xfilter", "c*", "vdd"),
)
REST = "rest"
PATHS = tuple(dict.fromkeys(row[0] for row in PATH_RULES)) + (REST,)
WHOLE = "whole"
# no supply moves in this run, so its reading is the bench's own drift
STILL = "still"
RAILS = ("vdd", "vss")
NODE_COUNTS = {"n": 4, "m": 4, "s": 4, "e": 4, "g": 4, "r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2}
MOS_TERMINALS = ("d", "g", "s", "b")

# Step and timing
STEP_VOLTS = 10e-3
STEP_EDGE = 1e-9
# The filter's nodes are held at the lock point's vtune through the supply ramp and the bias hold, so that the
# ramp's kick through the header's gate never reaches them, and then float on their own capacitors.
HOLD_RELEASE = 4e-9
PRE_EDGES = 24
STEP_TIME = 12e-9
# With the header of 8d62b87 (vtune on a filter returned to vss) and a run to 35 ns after the step (tt), settled
# windows from 8, 10, 12 and 16 ns after the step's start read the whole change within 0.04% of one another.
SETTLE = 10e-9
AFTER_EDGES = 24
EXCURSION = 10e-9
BIN_WIDTH = 2e-9
SPACING_TOLERANCE = 0.2
# With the header held against vdd, the whole run moves the lanes by 1.5e-3 at 10 mV and the still run drifts by
# 7e-5 (this bench at tt, transistors), so a smaller move than this lies too near the drift to split.
SMALLEST_MOVE = 2.5e-4
# Halving at tt (--halve) with the header of 8d62b87: 2 ps against 1 ps gave 11.073 and 11.078 GHz/V for the
# whole pushing (0.05%) and excursions 0.02 ps apart, for 530 s of CPU against 960 s. The lanes' frequency
# itself read 1 MHz higher at 1 ps, before and after the step alike.
MAX_STEP = 2e-12
# step runs at a time
SIDE_BY_SIDE = 2


def run_stop(step_time=STEP_TIME, settle=SETTLE, after_edges=AFTER_EDGES, excursion=EXCURSION):
    """The run's length: the settled window's edges or the excursion's span, whichever ends later, with two
    periods and 5% to spare for a ring slower than the lock point."""
    period = 1 / LOCK_HZ
    return step_time + max(settle + (after_edges + 2) * period * 1.05, excursion + 2 * period)


# Netlist split

def logical_lines(text):
    """Netlist lines with their continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def fields(line):
    """A device line's tokens and its inline comment."""
    body, mark, comment = line.partition("$")
    return body.split(), mark + comment


def node_positions(tokens):
    """Token positions of a device line's nodes."""
    kind = tokens[0][0].lower()
    if kind == "x":
        plain = [k for k, token in enumerate(tokens) if "=" not in token and not token.startswith("{")]
        return list(range(1, plain[-1]))
    if kind not in NODE_COUNTS:
        raise SimulationError(f"device {tokens[0]} is of a kind whose nodes are not known")
    return list(range(1, 1 + NODE_COUNTS[kind]))


def terminal_name(tokens, position):
    kind = tokens[0][0].lower()
    return MOS_TERMINALS[position - 1] if kind in "nm" else str(position)


def subcircuits(lines):
    """Every subcircuit's ports and body lines, by lower-case name."""
    cells, name = {}, None
    for line in lines:
        tokens = line.split()
        if not tokens:
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            name = tokens[1].lower()
            if name in cells:
                raise SimulationError(f"subcircuit {name} is defined twice")
            cells[name] = dict(ports=[t.lower() for t in tokens[2:] if "=" not in t], body=[])
        elif keyword == ".ends":
            name = None
        elif name is not None:
            cells[name]["body"].append(line)
    return cells


@dataclass(frozen=True)
class Split:
    """A netlist with each path's terminals on supply nodes of their own: nodes maps each path to its nodes
    and the rail each one stands for, moved lists the terminals each path took."""
    text: str
    nodes: dict
    moved: dict


def split_netlist(text, rules=PATH_RULES, core=CORE):
    """The netlist with the rules applied to the core's instances. Every instance that a rule matches gets a
    copy of its cell of its own, with the taken terminals on global nodes named for their rail and path."""
    lines = logical_lines(text)
    cells = subcircuits(lines)
    if core not in cells:
        raise SimulationError(f"the netlist holds no {core}")
    rules = [(path, instance.lower(), device.lower(), net.lower()) for path, instance, device, net in rules]
    taken = {index: 0 for index in range(len(rules))}
    nodes = {path: {} for path, *_ in rules}
    moved = {path: [] for path, *_ in rules}
    copies, renamed = [], {}
    for line in cells[core]["body"]:
        tokens, _ = fields(line)
        if not tokens or tokens[0][0].lower() != "x":
            continue
        instance = tokens[0].lower()
        matching = [index for index, rule in enumerate(rules) if fnmatch.fnmatchcase(instance, rule[1])]
        if not matching:
            continue
        positions = node_positions(tokens)
        cell = tokens[positions[-1] + 1].lower()
        if cell not in cells:
            raise SimulationError(f"instance {instance} calls {cell}, which the netlist does not define")
        ports = cells[cell]["ports"]
        if len(ports) != len(positions):
            raise SimulationError(f"instance {instance} gives {len(positions)} nodes to {cell}'s {len(ports)} ports")
        outside = dict(zip(ports, (tokens[p].lower() for p in positions)))
        body = []
        for device_line in cells[cell]["body"]:
            device_tokens, comment = fields(device_line)
            if not device_tokens or device_tokens[0][0] in "*.":
                body.append(device_line)
                continue
            device = device_tokens[0].lower()
            for position in node_positions(device_tokens):
                net = device_tokens[position].lower()
                for index in matching:
                    path, _, pattern, rule_net = rules[index]
                    if net == rule_net and fnmatch.fnmatchcase(device, pattern):
                        rail = outside.get(net)
                        if rail not in RAILS:
                            raise SimulationError(f"net {net} of {instance} is on {rail or 'no port'}, not a supply")
                        node = f"{rail}_{path}"
                        nodes[path][node] = rail
                        device_tokens[position] = node
                        moved[path].append(f"{instance}.{device}.{terminal_name(device_tokens, position)}")
                        taken[index] += 1
                        break
            body.append(" ".join(device_tokens) + (f" {comment}" if comment else ""))
        copy = f"{cell}_{instance}"
        copies += [f".subckt {copy} {' '.join(ports)}", *body, f".ends {copy}"]
        renamed[instance] = (positions[-1] + 1, copy)
    idle = [rules[index] for index, count in taken.items() if count == 0]
    if idle:
        raise SimulationError("path rules that take no terminal: " + "; ".join(" ".join(rule) for rule in idle))

    out, inside = [], False
    for line in lines:
        tokens, comment = fields(line)
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            inside = tokens[1].lower() == core
        elif keyword == ".ends":
            inside = False
        elif inside and keyword in renamed:
            position, copy = renamed[keyword]
            tokens[position] = copy
            line = " ".join(tokens) + (f" {comment}" if comment else "")
        out.append(line)
    every = sorted({node for path_nodes in nodes.values() for node in path_nodes})
    text = "\n".join([f".global {' '.join(every)}", *out, *copies]) + "\n"
    return Split(text, nodes, moved)


# Deck

def supply_source(name, node, vdd, stepped, step_time):
    if not stepped:
        return f"V_{name} {node} 0 pwl(0 0 {POWER_UP:.3e} {vdd:.6g})"
    return (f"V_{name} {node} 0 pwl(0 0 {POWER_UP:.3e} {vdd:.6g} {step_time:.6e} {vdd:.6g} "
            f"{step_time + STEP_EDGE:.6e} {vdd + STEP_VOLTS:.6g})")


def path_supplies(vdd, run, nodes, step_time):
    """The IP's vdd and each path's nodes: only the run's own path steps, a whole run steps the IP's vdd, and a
    node that stands for vss stays at 0 V."""
    lines = [supply_source("ip", "vdd_ip", vdd, run in (WHOLE, REST), step_time)]
    for path, path_nodes in nodes.items():
        for node, rail in path_nodes.items():
            if rail == "vss":
                lines.append(f"V_{node} {node} 0 0")
            else:
                lines.append(supply_source(node, node, vdd, run == path, step_time))
    return "\n".join(lines)


def filter_hold_lines(vtune):
    lines = [f"V_filter_hold filter_hold 0 dc {vtune:.6f}",
             f"V_filter_hold_control filter_hold_control 0 pwl(0 1 {HOLD_RELEASE:.3e} 1 {HOLD_RELEASE + EDGE:.3e} 0)",
             f".model filter_hold_switch sw vt=0.5 vh=0.1 ron={HOLD_OHMS} roff={OPEN_OHMS:g}"]
    lines += [f"S_filter_hold{k} {node} filter_hold filter_hold_control 0 filter_hold_switch"
              for k, node in enumerate(HELD_NODES)]
    lines.append(".ic " + " ".join(f"v({node})={vtune:.6f}" for node in HELD_NODES))
    return "\n".join(lines)


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SimulationError(f"the core's instance holds {text.count(old)} copies of {old!r}, not one")
    return text.replace(old, new)


# vtune and the ring's supply are kept for a look at the run, the lane alone is measured
VECTORS = (f"v({LANE})", "v(xcore.vtune)", "v(xcore.xring.vring)")


def step_deck(point, vtune, vdd, preset, run, nodes, name, step, step_time=STEP_TIME, stop=None):
    """The whole IP with the detector in reset and ref low, the filter floating from HOLD_RELEASE, and the
    IP's vdd apart from the bench's. The codes (band bits among them) and the references stay on the bench's
    vdd, which never moves. The cells and the core come in the run's own netlist."""
    stop = stop or run_stop(step_time)
    core = core_instance(point, "V_en en_source 0 0", RESET_TRIM)
    core = replace_once(core, f".include {CORE_FILE}\n", "")
    core = replace_once(core, f" vdd 0 {CORE}\n", f" vdd_ip 0 {CORE}\n")
    vectors = " ".join(VECTORS)
    return f"""
{core}
{path_supplies(vdd, run, nodes, step_time)}
{pump.reference_sources()}
V_ref ref 0 0
{filter_hold_lines(vtune)}
{preset}
.save {vectors}
.tran 1p {stop:.6e} 0 {step:.3e} uic
.control
run
wrdata {name}.txt {vectors}
let stop_reached = time[length(time)-1]
print stop_reached
.endc
"""


def step_run(session, point, vtune, preset, run, split, step=MAX_STEP, name=None):
    """One run: the whole IP on its own netlist, or one path's split run on the split netlist."""
    name = name or run
    netlist = session.path(f"{name}_cells.spice")
    whole = run in (WHOLE, STILL)
    netlist.write_text(session.netlist.read_text() + "\n" + CORE_FILE.read_text() if whole else split.text)
    nodes = {} if whole else split.nodes
    stop = run_stop()
    session.run(name, step_deck(point, vtune, session.corner.vdd, preset, run, nodes, name, step, stop=stop),
                stop_time=stop, netlist=netlist)
    (time, lane), *_ = read_table(session.path(f"{name}.txt"))
    edges = crossings(time, lane, session.corner.vdd / 2, "rise")
    return dict(response=step_response(edges, STEP_TIME), cpu=session.cpu[name])


# Measurements

@dataclass(frozen=True)
class StepResponse:
    """Lane edges against the line through the last edges before the step. before and after are the frequencies
    (Hz) of the line and of the settled edges, edges holds every edge from the line's first, displacement each
    edge's time less the line's (s), and excursion the displacement the span after the step's start."""
    before: float
    after: float
    edges: np.ndarray
    displacement: np.ndarray
    excursion: float
    step_time: float

    @property
    def change(self):
        return self.after - self.before


def straight_line(edges):
    """(first edge, period) of the least-squares line through edges against their count."""
    count = np.arange(edges.size, dtype=float)
    period, first = np.polyfit(count, edges, 1)
    return float(first), float(period)


def step_response(edges, step_time, pre_edges=PRE_EDGES, settle=SETTLE, after_edges=AFTER_EDGES, span=EXCURSION):
    """The lanes' frequency before the step and settled after it, and the edges' displacement, from rising
    edges. A missed or doubled edge, or too few edges in either window or past the span, raise."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasurementError("the lane edges must be finite and strictly increasing")
    first = int(np.searchsorted(edges, step_time)) - pre_edges
    if first < 0:
        raise MeasurementError(f"only {first + pre_edges} lane edges before the step, not {pre_edges}")
    edges = edges[first:]
    spacing = np.diff(edges)
    typical = float(np.median(spacing))
    if np.any(np.abs(spacing / typical - 1) > SPACING_TOLERANCE):
        raise MeasurementError(f"a lane period differs from the median by more than {SPACING_TOLERANCE:.0%}: "
                               "an edge is missed or doubled")
    start, period = straight_line(edges[:pre_edges])
    displacement = edges - (start + period * np.arange(edges.size))
    settled = edges[edges >= step_time + settle][:after_edges]
    if settled.size < after_edges:
        raise MeasurementError(f"only {settled.size} lane edges from {settle * 1e9:g} ns after the step, "
                               f"not {after_edges}")
    _, settled_period = straight_line(settled)
    reach = step_time + span
    if edges[-1] < reach:
        raise MeasurementError(f"the lane edges end {(reach - edges[-1]) * 1e9:.3f} ns before the excursion's span")
    excursion = float(np.interp(reach, edges, displacement))
    return StepResponse(1 / period, 1 / settled_period, edges, displacement, excursion, step_time)


def frequency_change(response, width=BIN_WIDTH):
    """Mean lane frequency less the pre-step line's over successive windows of width from the step's start, from
    the lane's phase interpolated between its edges: (each window's end after the step's start, change in Hz)."""
    width = float(width)
    if not (math.isfinite(width) and width > 0):
        raise MeasurementError(f"a window needs a positive width, not {width!r}")
    windows = int((response.edges[-1] - response.step_time) // width)
    if windows < 1:
        raise MeasurementError(f"the lane edges end less than {width * 1e9:g} ns after the step")
    after = width * np.arange(windows + 1)
    phase = np.interp(response.step_time + after, response.edges, np.arange(response.edges.size, dtype=float))
    return after[1:], np.diff(phase) / width - response.before


@dataclass(frozen=True)
class Share:
    path: str
    change: float
    excursion: float
    whole: float

    @property
    def pushing(self):
        return self.change / STEP_VOLTS

    @property
    def percent(self):
        return 100 * self.change / self.whole


def shares(whole, responses):
    """Each path's share of the whole run's frequency change, and their sum as a path of its own."""
    if not (math.isfinite(whole.change) and abs(whole.change) > SMALLEST_MOVE * whole.before):
        raise MeasurementError(f"the whole run's frequency moved by {whole.change / whole.before:.1e} of itself, "
                               "too little to split")
    found = [Share(path, response.change, response.excursion, whole.change) for path, response in responses.items()]
    found.append(Share("sum", sum(entry.change for entry in found), sum(entry.excursion for entry in found),
                       whole.change))
    return found


def write_changes(path, runs):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("run", "window_start_ns", "window_end_ns", "frequency_change_mhz"))
        for name, response in runs.items():
            for end, change in zip(*frequency_change(response)):
                writer.writerow((name, f"{(end - BIN_WIDTH) * 1e9:.3f}", f"{end * 1e9:.3f}", f"{change / 1e6:.4f}"))


def write_edges(path, runs):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(("run", "edge_ns", "displacement_ps"))
        for name, response in runs.items():
            for edge, shift in zip(response.edges, response.displacement):
                writer.writerow((name, f"{edge * 1e9:.6f}", f"{shift * 1e12:.4f}"))


# Bench

def presets(session, point, operating_point):
    """The free run's preset, as the loop bench's transistor run takes it, and the step runs', which hold the
    bias's and pump's gates too. Both hold the header's bias through the supply ramp."""
    header = header_hold_lines(session, point, operating_point)
    fit = preset_lines(operating_point, "xcore.") + "\n" + header
    return fit, fit + "\n" + bias_hold_lines(operating_point, "xcore.")


def lock_point(session):
    """Band from the lock point, vtune where the whole IP's free run gives 4.0 GHz, as the loop bench finds them."""
    start = cpu_seconds()
    point = lockpoint.measure(session, codes=(RESET_TRIM,))
    cpu = {"lock_point": cpu_seconds() - start}
    operating_point = bias_operating_point(session, point)
    fit_preset, preset = presets(session, point, operating_point)
    cpu["operating_point"] = session.cpu["bias_preset"] + session.cpu["header_bias"]
    fit = transistor_run(session, point, fit_preset, MAX_STEP, name="ring_fit", cycles=False)
    cpu["ring_fit"] = fit["cpu"]
    block = fitted_block(point, fit["hold_vtune"], fit["free_error"], fit["gain"])
    log(f"lock point: band {point.band}, vtune {block.v0:.5f} V ({(block.v0 - point.vlock) * 1e3:+.2f} mV from the "
        f"ring bench's), the whole IP's tuning gain {block.k1 / 1e9:+.4f} GHz/V")
    return point, block.v0, preset, cpu


def print_response(prefix, response):
    print(f"{prefix}frequency_before_ghz = {response.before / 1e9:.6f}")
    print(f"{prefix}frequency_after_ghz = {response.after / 1e9:.6f}")
    print(f"{prefix}pushing_ghz_per_v = {response.change / STEP_VOLTS / 1e9:.5f}")
    print(f"{prefix}excursion_ps = {response.excursion * 1e12:.3f}")


def halving(step):
    """The whole run at the step and at half of it, side by side."""
    session = Session("supply_paths_halving", CELLS)
    try:
        point, vtune, preset, cpu = lock_point(session)
        with ThreadPoolExecutor(2) as pool:
            futures = {size: pool.submit(step_run, session, point, vtune, preset, WHOLE, None, size,
                                         f"whole_{size * 1e12:g}ps") for size in (step, step / 2)}
            runs = {size: future.result() for size, future in futures.items()}
    except FAILURES as error:
        log(f"supply paths halving failed: {error}; {total_seconds():.0f} s CPU")
        return 1
    for size, run in runs.items():
        print_response(f"whole_{size * 1e12:g}ps_", run["response"])
        print(f"whole_{size * 1e12:g}ps_cpu_s = {run['cpu']:.1f}")
    full, half = (runs[size]["response"] for size in (step, step / 2))
    print(f"move_pushing_pct = {(full.change / half.change - 1) * 100:.3f}")
    print(f"move_excursion_ps = {(full.excursion - half.excursion) * 1e12:.3f}")
    print(f"cpu_s = {total_seconds():.1f}")
    return 0


def describe(run, result):
    response = result["response"]
    return (f"{run}: {response.before / 1e9:.6f} GHz before the step, {response.after / 1e9:.6f} GHz settled "
            f"({response.change / 1e6:+.3f} MHz), {response.excursion * 1e12:+.2f} ps at {EXCURSION * 1e9:g} ns, "
            f"{result['cpu']:.0f} s CPU")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.supply_paths")
    parser.add_argument("--halve", action="store_true",
                        help="run the whole IP at the maximum step and at half of it, side by side, and compare")
    args = parser.parse_args(argv)
    if args.halve:
        return halving(MAX_STEP)

    session = Session("supply_paths", CELLS)
    corner = session.corner
    log(f"supply paths at {corner.name}, wire_scale {corner['wire_scale']:g}: vdd {STEP_VOLTS * 1e3:g} mV up in "
        f"{STEP_EDGE * 1e9:g} ns at {STEP_TIME * 1e9:g} ns, the detector in reset and the filter floating")
    try:
        point, vtune, preset, cpu = lock_point(session)
        split = split_netlist(session.netlist.read_text() + "\n" + CORE_FILE.read_text())
        for path in PATHS[:-1]:
            terminals = split.moved[path]
            instances = sorted({terminal.split(".")[0] for terminal in terminals})
            log(f"{path} takes {len(terminals)} terminals in {' '.join(instances)}: {' '.join(terminals[:5])}"
                + (" and more" if len(terminals) > 5 else ""))
        with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
            futures = {run: pool.submit(step_run, session, point, vtune, preset, run, split)
                       for run in (WHOLE, *PATHS, STILL)}
            runs = {run: future.result() for run, future in futures.items()}
        for run, result in runs.items():
            log(describe(run, result))
        responses = {run: result["response"] for run, result in runs.items()}
        found = shares(responses[WHOLE], {path: responses[path] for path in PATHS})
        write_changes(session.path("frequency_change.csv"), responses)
        write_edges(session.path("displacement.csv"), responses)
        whole_changes = frequency_change(responses[WHOLE])
    except FAILURES as error:
        log(f"supply paths failed: {error}; {total_seconds():.0f} s CPU")
        return 1

    whole, still = responses[WHOLE], responses[STILL]
    log(f"every figure is from the whole IP (transistors); the shares are the split runs' changes over the whole "
        f"run's, the still run's reading is the bench's drift, and the curves are in {session.path('')}")
    print(f"band = {point.band}")
    print(f"vtune_v = {vtune:.5f}")
    print_response("", whole)
    for end, change in zip(*whole_changes):
        print(f"frequency_change_mhz_{round((end - BIN_WIDTH) * 1e9)}_{round(end * 1e9)}ns = {change / 1e6:.3f}")
    for entry in found:
        print(f"{entry.path}_share_ghz_per_v = {entry.pushing / 1e9:.5f}")
        print(f"{entry.path}_share_pct = {entry.percent:.2f}")
        print(f"{entry.path}_excursion_ps = {entry.excursion * 1e12:.3f}")
    print(f"sum_over_whole_pct = {found[-1].percent:.2f}")
    print(f"drift_mhz = {still.change / 1e6:.4f}")
    print(f"drift_excursion_ps = {still.excursion * 1e12:.3f}")
    for run, result in runs.items():
        print(f"{run}_cpu_s = {result['cpu']:.1f}")
    for key, seconds in cpu.items():
        print(f"{key}_cpu_s = {seconds:.1f}")
    print(f"step_mv = {STEP_VOLTS * 1e3:g}")
    print(f"max_step_ps = {MAX_STEP * 1e12:g}")
    print(f"excursion_span_ns = {EXCURSION * 1e9:g}")
    print(f"cpu_s = {total_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
