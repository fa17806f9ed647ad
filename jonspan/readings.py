"""Phase-spacing monitor readings: each pair's path through the selector wired on its own for the phases
bench, and the gate means read back as spacings."""

import re

import numpy as np

from jonspan import mismatch
from jonspan.phases import LANES, PHASES, PhaseError, cycle_spacings, subcircuit, subcircuit_names

TOP = "spacing_monitor"
TAP = "spacing_monitor_tap"
MERGE = "spacing_monitor_merge"
GATE = "spacing_monitor_gate"
FILTER = "spacing_monitor_filter"


class ReadingError(ValueError):
    pass


# Monitor paths for the phases bench

def _instances(block):
    """Instance lines of a subcircuit as (name, nodes, target), targets in lower case."""
    found = []
    for line in block[1:-1]:
        code = line.partition("$")[0]
        words = code.split()
        if not words or words[0][:1].upper() != "X":
            continue
        plain = [word for word in words[1:] if "=" not in word]
        if len(plain) < 2:
            raise ReadingError(f"instance without nodes: {line.strip()}")
        found.append((words[0].lower(), [node.lower() for node in plain[:-1]], plain[-1].lower()))
    return found


def _base(label):
    return re.sub(r"_place\d+$", "", label)


def _ports(netlist, cell):
    header = subcircuit(netlist, cell)[0].split()
    return [port.lower() for port in header[2:] if "=" not in port]


BUS = "spacing_monitor_bus"


def _bus_load(netlist, tap, count, stub, prefix):
    """The bench's stand-in for count idle taps on one bus: every tap device with a terminal on the bus,
    turned off (its select at 0) with count times its fins, and count wire loads.

    An idle tap's select is static, so its load on the bus is its bus-side drain and that drain's wire,
    whatever its lane output does."""
    if count < 1:
        return []
    ports = _ports(netlist, tap)
    if ports != ["x", "s", "bus", "vss"]:
        raise ReadingError(f"{tap} has ports {' '.join(ports)}, not x s bus vss")
    idle = {"s": "0", "vss": "0", "bus": stub}
    lines = []
    for line in subcircuit(netlist, tap)[1:-1]:
        words = line.partition("$")[0].split()
        if not words or words[0][:1].upper() != "N" or "bus" not in [word.lower() for word in words[1:5]]:
            continue
        nodes = [word.lower() for word in words[1:5]]
        body = idle.get(nodes[3], nodes[3])
        mapped = [idle.get(node, body) for node in nodes]
        settings = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
        if "nfin" not in settings:
            raise ReadingError(f"tap device without nfin: {line.strip()}")
        lines.append(f"N{prefix}_{words[0][1:]} {' '.join(mapped)} {words[5]} nfin={float(settings['nfin']) * count:g}")
    if not lines:
        raise ReadingError(f"no device of {tap} touches its bus")
    lines.append(f"C{prefix}_wire {stub} 0 {{{count}*wire_cap*wire_scale}}")
    return lines


def _settled_filter(netlist, instance, level):
    """An .ic holding a filter copy's nodes at an eighth of vdd, where its mean settles.

    A run of a few cycles cannot settle the filter (tens of ns), and from the operating point its first
    capacitor would sit at 0 or vdd as the gate happened to be, which moves the gate's output levels through
    the filter's input resistor by up to 1 ps of reading at ss."""
    block = subcircuit(netlist, FILTER)
    ports = set(_ports(netlist, FILTER))
    nodes = []
    for line in block[1:-1]:
        words = line.partition("$")[0].split()
        if words and words[0][:1].upper() in "RC":
            nodes += [word.lower() for word in words[1:3] if word.lower() not in ports and word != "0"]
    inside = sorted(set(nodes))
    return ".ic " + " ".join([f"v({level})={{vdd/8}}"] + [f"v({instance}.{node})={{vdd/8}}" for node in inside])


def reading_paths(netlist, seed=None, vth_sigma=0.0, lanes_read=range(LANES)):
    """Subcircuits and deck lines that give every pair of the lanes read its own gate output, and the gate
    nodes by (lane, pair).

    The monitor has one bus pair a lane and one merge and gate for all, so a reading passes ph k's tap on
    bus a and ph k+1's tap on bus b, and the rest is common. Each reading here gets those two taps as the
    monitor places them (each its own draw), a bus of its own with the load of the bus's idle taps and its
    lane's bus driver, and copies of the merges, gate and filter that carry the monitor's one draw, so the
    gate sees the filter as its load. Every lane output then sees its two taps, as in the monitor. The taps
    of a lane not read sit unselected on their own lane's buses, held low, as the monitor's do while
    another lane is read. With seed None nothing is drawn."""
    lanes_read = sorted(set(lanes_read))
    if not lanes_read or not set(lanes_read) <= set(range(LANES)):
        raise ReadingError(f"lanes to read {lanes_read} are not a choice of 0 to {LANES - 1}")
    try:
        text = mismatch.reachable(netlist, [TOP])
    except mismatch.MismatchError as error:
        raise ReadingError(f"no monitor to read: {error}") from error
    if seed is not None:
        text = mismatch.apply(text, seed, vth_sigma)
    top = subcircuit(text, TOP)
    ports = _ports(text, TOP)
    outputs = [[f"lane{lane}_ph{phase}" for phase in range(PHASES)] for lane in range(LANES)]
    missing = [name for row in outputs for name in row if name not in ports]
    if missing:
        raise ReadingError(f"{TOP} lacks ports {' '.join(missing[:4])}")

    taps, merges, gates, drivers = {}, {}, [], {}
    for name, nodes, target in _instances(top):
        kind = _base(target)
        if kind == TAP:
            taps.setdefault(nodes[2], []).append((name, nodes, target))
        elif kind == MERGE:
            merges[nodes[4]] = (nodes, target)
        elif kind == GATE:
            gates.append((nodes, target))
        elif kind == BUS:
            drivers[nodes[1]] = (nodes, target)
    if len(gates) != 1 or len(merges) != 2:
        raise ReadingError(f"{TOP} places {len(gates)} gates and {len(merges)} merges, 1 and 2 expected")
    (gate_nodes, gate_label), = gates
    if gate_nodes[0] not in merges or gate_nodes[1] not in merges:
        raise ReadingError(f"{TOP}'s gate is not fed by its two merges")
    merge_a, merge_b = merges[gate_nodes[0]], merges[gate_nodes[1]]

    def tap_on(merge, lane, output):
        bus = merge[0][lane]
        found = [target for _, nodes, target in taps.get(bus, []) if nodes[0] == output]
        if len(found) != 1:
            raise ReadingError(f"{len(found)} taps take {output} onto bus {bus}, 1 expected")
        return bus, found[0], len(taps[bus]) - 1

    def driver(bus, stub, read, prefix):
        if bus not in drivers:
            raise ReadingError(f"bus {bus} has no driver")
        nodes, label = drivers[bus]
        return f"X{prefix} {'0' if read else 'vdd'} {stub} vdd 0 {label}"

    lines, gates_out = [], {}
    for lane in sorted(set(range(LANES)) - set(lanes_read)):
        for merge in (merge_a, merge_b):
            bus = merge[0][lane]
            stub = f"mon_idle_{bus}"
            for name, nodes, target in taps.get(bus, []):
                lines.append(f"Xmon_{name[1:]} {nodes[0]} 0 {stub} 0 {target}")
            lines.append(driver(bus, stub, False, f"mon_bus_{bus}"))
    for lane in lanes_read:
        for pair in range(PHASES):
            tag = f"{lane}_{pair}"
            legs = {}
            for leg, merge, output in (("a", merge_a, outputs[lane][pair]),
                                       ("b", merge_b, outputs[lane][(pair + 1) % PHASES])):
                bus, label, idle = tap_on(merge, lane, output)
                stub = f"mon_{leg}{tag}"
                lines.append(f"Xmon_tap{leg}{tag} {output} vdd {stub} 0 {label}")
                lines += _bus_load(text, _base(label), idle, stub, f"mon_idle{leg}{tag}")
                lines.append(driver(bus, stub, True, f"mon_bus{leg}{tag}"))
                inputs = [stub if position == lane else "0" for position in range(4)]
                legs[leg] = f"mon_r{leg}{tag}"
                lines.append(f"Xmon_merge{leg}{tag} {' '.join(inputs)} {legs[leg]} vdd 0 {merge[1]}")
            node = f"mon_pulse{tag}"
            lines.append(f"Xmon_gate{tag} {legs['a']} {legs['b']} {node} vdd 0 {gate_label}")
            if FILTER in subcircuit_names(text):
                nets = {"pulse": node, "level": f"mon_level{tag}", "vdd": "vdd", "vss": "0"}
                ports = _ports(text, FILTER)
                if not set(ports) <= set(nets):
                    raise ReadingError(f"{FILTER} has ports {' '.join(ports)}, not pulse, level and supplies")
                lines.append(f"Xmon_filter{tag} {' '.join(nets[port] for port in ports)} {FILTER}")
                lines.append(_settled_filter(text, f"xmon_filter{tag}", nets["level"]))
            gates_out[(lane, pair)] = node
    return text, "\n".join(lines), gates_out


# Gate means as spacings

def window_mean(time, value, start, stop):
    """Mean of a sampled waveform over [start, stop], by trapezoids with both ends interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise ReadingError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise ReadingError("the waveform is not finite or its time does not increase")
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise ReadingError(f"window {start} to {stop} is empty")
    if start < time[0] or stop > time[-1]:
        raise ReadingError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    level = np.interp(grid, time, value)
    return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / (stop - start))


def pair_means(time, pulses, edges, start, cycles):
    """Mean of each pair's gate output (V) over the lane's first whole cycles after start, the lane's spacing
    deviations (s) over the same cycles, and its period (s).

    edges[k] holds the lane's ph k rising edges, as the spacing is read. Pair k's gate output is integrated
    from a quarter period before ph k's first edge to a quarter period after ph k+1's edge that ends the last
    of those cycles' pulses, where the output is quiet at 0 V, and divided by the cycles' length. A
    whole-period window anywhere would do only once the lane has settled, which it has not within 0.1 ps
    at ss."""
    if len(pulses) != PHASES or len(edges) != PHASES:
        raise ReadingError(f"a lane needs {PHASES} gate outputs and {PHASES} edge lists")
    if int(cycles) != cycles or cycles < 1:
        raise ReadingError(f"{cycles} cycles is not a whole count")
    try:
        rows = cycle_spacings(edges, start, cycles)[:cycles]
    except PhaseError as error:
        raise ReadingError(f"the lane's own spacing: {error}") from error
    period = float(rows.sum(axis=1).mean())
    anchors = np.asarray(edges[0], dtype=float)
    anchors = anchors[anchors >= start]
    means = []
    for pair in range(PHASES):
        begin = np.asarray(edges[pair], dtype=float)
        begin = begin[begin >= anchors[0]][0]
        end = anchors[cycles] if pair == PHASES - 1 else np.asarray(edges[pair + 1], dtype=float)[
            np.asarray(edges[pair + 1]) < anchors[cycles]][-1]
        low, high = begin - period / 4, end + period / 4
        means.append(window_mean(time, pulses[pair], low, high) * (high - low) / (cycles * period))
    spacing = (rows - rows.sum(axis=1, keepdims=True) / PHASES).mean(axis=0)
    return np.array(means), spacing, period


def reading_deviations(means, period, vdd):
    """Each pair's reading less the lane's mean reading (s), from the gate means (V) of one lane's eight
    pairs, read at vdd·spacing/period, so that the eight add up to the period and their mean is an eighth."""
    means = np.asarray(means, dtype=float)
    if means.shape != (PHASES,) or not np.all(np.isfinite(means)):
        raise ReadingError(f"a lane needs {PHASES} finite gate means")
    if not (np.isfinite(period) and period > 0 and np.isfinite(vdd) and vdd > 0):
        raise ReadingError("period and vdd must be positive")
    if np.any(means <= 0) or np.any(means >= vdd):
        raise ReadingError("a gate mean lies outside 0 to vdd, so the gate did not pulse")
    spacings = means / vdd * period
    return spacings - spacings.mean()


def read_errors(readings, spacings):
    """Reading less the lane's own spacing deviation (s), lane by pair; both are lanes by eight."""
    readings = np.asarray(readings, dtype=float)
    spacings = np.asarray(spacings, dtype=float)
    if readings.ndim != 2 or readings.shape[1] != PHASES or readings.shape != spacings.shape:
        raise ReadingError("readings and spacings must both be lanes by eight")
    if not (np.all(np.isfinite(readings)) and np.all(np.isfinite(spacings))):
        raise ReadingError("a reading or spacing is not finite")
    return readings - spacings


def worst_error(errors):
    """Seed, lane, pair and value (s) of the largest |error|; errors maps seed to lanes by eight."""
    if not errors:
        raise ReadingError("no seeds to take the worst of")
    best = None
    for seed, table in errors.items():
        table = np.asarray(table, dtype=float)
        if table.ndim != 2 or table.shape[1] != PHASES or not np.all(np.isfinite(table)):
            raise ReadingError(f"seed {seed}: errors are not lanes by eight finite values")
        lane, pair = np.unravel_index(np.argmax(np.abs(table)), table.shape)
        value = float(table[lane, pair])
        if best is None or abs(value) > abs(best[3]):
            best = (seed, int(lane), int(pair), value)
    return best
