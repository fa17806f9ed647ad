"""Switching activity of pll_ctrl's flops over one calibration, as OpenSTA commands for the routed block's power."""

import argparse
import json
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from benches.logic import HERE, RTL, sources
from jonspan.cputime import total_seconds
from jonspan.spice import ROOT

TOP = "pll_ctrl"
INSTANCE = "logic_tb.u_pll"
CLOCK = "clk_ref_i"
LOCKED = "u_lock_monitor.locked_q"
NETLIST = ROOT / "build" / "flow" / "results" / "asap7" / TOP / "base" / "6_final.v"
# OpenSTA takes -density per Liberty time unit, 1 ps in asap7: a density set on a pin reads back per second
# at 1e12 times its value, and the pin's switching power is then 0.5 C V^2 times that
DENSITY_UNIT_S = 1e-12
UNITS_S = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}
FLOP_MASTER = re.compile(r"(?:ASYNC_)?DFF\w*|SDF[HL]\w*")
FLOP_NAME = re.compile(r"(?P<path>.+?)(?:\[(?P<bit>\d+)\])?\$_[A-Z]+_(?P<code>[PN01]+)_")


class ActivityError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# RTL registers

@dataclass
class Design:
    registers: list
    aliases: dict


def strip_comments(text):
    return re.sub(r"/\*.*?\*/", " ", re.sub(r"//[^\n]*", "", text), flags=re.S)


def read_rtl(rtl=RTL, top=TOP):
    """Every register of the hierarchy under top, named from top, and the names of the outputs that carry a
    register unchanged (assign x_o = x_q), which synthesis may give the flop instead."""
    modules = {}
    for path in sorted(Path(rtl).glob("*.sv")):
        for name, body in re.findall(r"\bmodule\s+(\w+)(.*?)\bendmodule\b", strip_comments(path.read_text()), re.S):
            targets = re.findall(r"(?:^|[:;]|\bbegin\b|\belse\b)\s*(\w+)\s*(?:\[[^\]]*\])*\s*<=", body, re.M)
            registers = list(dict.fromkeys(targets))
            aliases = {alias: register for alias, register in re.findall(r"\bassign\s+(\w+)\s*=\s*(\w+)\s*;", body)
                       if register in registers}
            modules[name] = (body, registers, aliases)
    if top not in modules:
        raise ActivityError(f"no module {top} in {rtl}")

    design = Design([], {})

    def walk(module, prefix, depth):
        if depth > 16:
            raise ActivityError(f"the hierarchy under {top} does not end")
        body, registers, aliases = modules[module]
        design.registers += [prefix + name for name in registers]
        design.aliases.update({prefix + alias: prefix + register for alias, register in aliases.items()})
        for child, instance in re.findall(r"^\s*(\w+)\s+(\w+)\s*\(", body, re.M):
            if child in modules:
                walk(child, f"{prefix}{instance}.", depth + 1)

    walk(top, "", 0)
    if not design.registers:
        raise ActivityError(f"no register found under {top}")
    return design


# Simulation

def dump_module(vcd, design):
    """The second top level of the simulation: it dumps the registers and the reference clock from reset release
    to the end of the first reference cycle with locked high."""
    signals = ",\n              ".join(f"{INSTANCE}.{name}" for name in [CLOCK] + design.registers)
    path = str(vcd).replace("\\", "\\\\").replace('"', '\\"')
    return f"""// Register dump of pll_ctrl over one calibration, from benches/activity.py
module activity_dump;
  initial begin
    $dumpfile("{path}");
    @(posedge {INSTANCE}.rst_ni);
    $dumpvars(0, {signals});

    // locked is read before the edge's own updates, so the loop ends one cycle after it rises
    while (!{INSTANCE}.{LOCKED}) @(posedge {INSTANCE}.{CLOCK});
    $dumpoff;
    $dumpflush;
  end
endmodule
"""


def icarus():
    from cocotb_tools.runner import Icarus

    class Runner(Icarus):
        # The runner turns every dump off with vvp's -none unless it writes its own of the whole testbench,
        # so we take -none out again for activity_dump.sv's VCD
        def _test_command(self):
            return [[arg for arg in command if arg != "-none"] for command in super()._test_command()]

    return Runner()


def simulate(folder, design, rtl=RTL):
    """One calibration in Icarus under cocotb; returns the VCD and the testbench's result."""
    from cocotb_tools.runner import get_results

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    vcd = folder / "calibration.vcd"
    results = folder / "calibration.json"
    for stale in (vcd, results):
        stale.unlink(missing_ok=True)
    dump = folder / "activity_dump.sv"
    dump.write_text(dump_module(vcd, design))

    runner = icarus()
    try:
        runner.build(sources=sources(rtl) + [HERE / "logic_tb.sv", dump], hdl_toplevel="logic_tb",
                     build_dir=folder / "sim", build_args=["-g2012", "-s", "activity_dump"],
                     timescale=("1ns", "1fs"), always=True, log_file=folder / "build.log")
    except RuntimeError as error:
        raise ActivityError(f"iverilog failed (see {folder / 'build.log'}): {error}") from None
    # The testbench's modules are found from the folder it runs in
    xml = runner.test(test_module="cocotb_activity", hdl_toplevel="logic_tb", test_dir=HERE,
                      build_dir=folder / "sim", extra_env={"ACTIVITY_RESULTS": str(results)},
                      log_file=folder / "cocotb.log", seed=1, results_xml=str(folder / "results.xml"))
    try:
        tests, failed = get_results(xml)
    except RuntimeError as error:
        raise ActivityError(f"the simulation ended abnormally (see {folder / 'cocotb.log'}): {error}") from None
    if failed or not tests:
        raise ActivityError(f"the calibration did not run to lock (see {folder / 'cocotb.log'})")
    if not results.exists():
        raise ActivityError("the testbench wrote no result")
    return vcd, json.loads(results.read_text())


# VCD

@dataclass
class Trace:
    """The dumped window: every bit's transitions and time high, keyed by (signal, bit), bit None for a scalar."""
    start: float
    end: float
    toggles: dict = field(default_factory=dict)
    high: dict = field(default_factory=dict)
    initial: dict = field(default_factory=dict)
    rises: dict = field(default_factory=dict)

    @property
    def length(self):
        return self.end - self.start


class Signal:
    def __init__(self, name, width, indices):
        self.name, self.width, self.indices = name, width, indices
        self.value = None
        self.initial = None
        self.since = None
        self.toggles = [0] * width
        self.rises = [0] * width
        self.high = [0.0] * width

    def keys(self):
        return [(self.name, index) for index in self.indices]

    def update(self, value, when, first):
        if any(bit not in "01" for bit in value):
            raise ActivityError(f"{self.name} is {value} at {when:.4g} s, an unknown value inside the window")
        if first:
            self.initial = value
        else:
            for position, (old, new) in enumerate(zip(self.value, value)):
                if old == "1":
                    self.high[position] += when - self.since
                if old != new:
                    self.toggles[position] += 1
                    self.rises[position] += new == "1"
        self.value, self.since = value, when


def declaration(name, width, reference):
    """Bit indices of a $var, most significant first as in its values."""
    match = re.fullmatch(r"(\w+)(?:\[(\d+)(?::(\d+))?\])?", reference)
    if not match:
        raise ActivityError(f"cannot read the declaration of {name}")
    if match.group(2) is None:
        if width != 1:
            raise ActivityError(f"{name} is {width} bits wide without a range")
        return [None]
    msb = int(match.group(2))
    lsb = int(match.group(3)) if match.group(3) is not None else msb
    indices = list(range(msb, lsb - 1, -1)) if msb >= lsb else list(range(msb, lsb + 1))
    if len(indices) != width:
        raise ActivityError(f"the range of {name} does not hold its {width} bits")
    return indices


def read_vcd(path, instance=INSTANCE):
    """Transitions and time high of every dumped bit under instance, from the first time stamp to $dumpoff."""
    path = Path(path)
    if not path.is_file():
        raise ActivityError(f"no VCD at {path}")
    tokens = path.read_text(errors="replace").split()
    if not tokens:
        raise ActivityError(f"{path} is empty")
    position = 0

    def block():
        nonlocal position
        try:
            end = tokens.index("$end", position)
        except ValueError:
            raise ActivityError(f"{path}: {tokens[position - 1]} has no $end") from None
        words = tokens[position:end]
        position = end + 1
        return words

    # Header
    scale = None
    scopes = []
    signals = {}
    declared = set()
    while True:
        if position >= len(tokens):
            raise ActivityError(f"{path} has no $enddefinitions")
        keyword = tokens[position]
        position += 1
        if keyword == "$enddefinitions":
            block()
            break
        if keyword == "$timescale":
            match = re.fullmatch(r"(1|10|100)\s*(s|ms|us|ns|ps|fs)", "".join(block()))
            if not match:
                raise ActivityError(f"{path}: unreadable $timescale")
            scale = int(match.group(1)) * UNITS_S[match.group(2)]
        elif keyword == "$scope":
            words = block()
            if len(words) != 2:
                raise ActivityError(f"{path}: unreadable $scope")
            scopes.append(words[1])
        elif keyword == "$upscope":
            block()
            if not scopes:
                raise ActivityError(f"{path}: $upscope outside every scope")
            scopes.pop()
        elif keyword == "$var":
            words = block()
            if len(words) < 4 or not words[1].isdigit():
                raise ActivityError(f"{path}: unreadable $var {' '.join(words)}")
            width, code, reference = int(words[1]), words[2], "".join(words[3:])
            full = ".".join(scopes + [re.sub(r"\[.*", "", reference)])
            if code in declared:
                raise ActivityError(f"{path}: identifier {code} is declared twice")
            declared.add(code)
            if full.startswith(instance + "."):
                name = full[len(instance) + 1:]
                signals[code] = Signal(name, width, declaration(name, width, reference))
        elif keyword in ("$date", "$version", "$comment"):
            block()
        else:
            raise ActivityError(f"{path}: unexpected {keyword} in the header")
    if scale is None:
        raise ActivityError(f"{path} has no $timescale")
    if not signals:
        raise ActivityError(f"{path} dumps nothing under {instance}")

    # Values, the last one of each signal at a time stamp taken
    start = now = end = None
    pending = {}

    def settle():
        for code, value in pending.items():
            signal = signals[code]
            signal.update(value, now * scale, first=signal.value is None)
        pending.clear()

    while position < len(tokens):
        token = tokens[position]
        position += 1
        if token.startswith("#"):
            if not token[1:].isdigit():
                raise ActivityError(f"{path}: unreadable time stamp {token}")
            stamp = int(token[1:])
            if now is not None and stamp < now:
                raise ActivityError(f"{path}: time runs back to {stamp}")
            if now is not None and stamp > now:
                settle()
                missing = [signal.name for signal in signals.values() if signal.value is None]
                if missing:
                    raise ActivityError(f"{path}: no value at the start of the window for {', '.join(missing)}")
            now = stamp
            start = stamp if start is None else start
        elif token == "$dumpoff":
            if now is None:
                raise ActivityError(f"{path}: $dumpoff before any time stamp")
            end = now
            break
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$end"):
            continue
        elif token == "$comment":
            block()
        else:
            if now is None:
                raise ActivityError(f"{path}: a value before any time stamp")
            if token[0] in "bB":
                if position >= len(tokens):
                    raise ActivityError(f"{path} ends inside a value")
                value, code = token[1:].lower(), tokens[position]
                position += 1
            elif token[0] in "01xXzZ":
                value, code = token[0].lower(), token[1:]
            else:
                raise ActivityError(f"{path}: unreadable value {token}")
            if code not in declared:
                raise ActivityError(f"{path}: a value for the undeclared identifier {code!r}")
            if code not in signals:
                continue
            signal = signals[code]
            if not value or len(value) > signal.width or any(bit not in "01xz" for bit in value):
                raise ActivityError(f"{path}: value {token} does not fit {signal.name}")
            pad = value[0] if value[0] in "xz" else "0"
            pending[code] = value.rjust(signal.width, pad)

    if start is None:
        raise ActivityError(f"{path} holds no values")
    if end is None:
        # A window that never closed: the rest is read only to tell whether locked ever rose
        settle()
    if any(signal.value is None for signal in signals.values()):
        raise ActivityError(f"{path}: some dumped signals have no value")

    trace = Trace(start * scale, (end if end is not None else now) * scale)
    for signal in signals.values():
        for position, key in enumerate(signal.keys()):
            if end is not None and signal.value[position] == "1":
                signal.high[position] += trace.end - signal.since
            trace.toggles[key] = signal.toggles[position]
            trace.high[key] = signal.high[position]
            trace.rises[key] = signal.rises[position]
        trace.initial.update(zip(signal.keys(), signal.initial))
    for key in ((CLOCK, None), (LOCKED, None)):
        if key not in trace.toggles:
            raise ActivityError(f"{path} does not dump {key[0]} as one bit")
    if not trace.rises[(LOCKED, None)]:
        raise ActivityError(f"locked never rises in {path}")
    if end is None:
        raise ActivityError(f"{path} ends without $dumpoff, so its window never closed")
    if trace.length <= 0:
        raise ActivityError(f"{path}: the window is empty")
    return trace


# Netlist

@dataclass
class Flop:
    name: str
    master: str
    pin: str


def read_netlist(path):
    """The flops of a flat Verilog netlist, in its order."""
    path = Path(path)
    if not path.is_file():
        raise ActivityError(f"no netlist at {path}")
    text = path.read_text(errors="replace")
    if not re.search(r"^\s*module\s", text, re.M):
        raise ActivityError(f"{path} holds no module")
    flops = []
    for master, name in re.findall(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\(", text, re.M):
        if not FLOP_MASTER.match(master):
            continue
        if "QN" not in master:
            raise ActivityError(f"flop {name} is a {master}, whose output is not QN")
        flops.append(Flop(name.removeprefix("\\"), master, "QN"))
    if not flops:
        raise ActivityError(f"{path} holds no flops")
    return flops


# Annotation

@dataclass
class Annotation:
    lines: list
    annotated: int
    flops: int
    unmatched: list
    uncovered: list


def bit_key(name, bit):
    return name, None if bit is None else int(bit)


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def ranges(keys):
    """(register, bit) pairs as register[msb:lsb] groups, for a listing."""
    groups = {}
    for name, bit in keys:
        groups.setdefault(name, []).append(bit)
    parts = []
    for name in sorted(groups, key=natural):
        bits = groups[name]
        if bits == [None]:
            parts.append(name)
            continue
        bits = sorted(bits, reverse=True)
        runs = [[bits[0], bits[0]]]
        for bit in bits[1:]:
            if bit == runs[-1][1] - 1:
                runs[-1][1] = bit
            else:
                runs.append([bit, bit])
        parts += [f"{name}[{high}]" if high == low else f"{name}[{high}:{low}]" for high, low in runs]
    return parts


def annotate(trace, flops, design):
    """One set_power_activity a flop whose RTL bit has been traced. A register is left to OpenSTA as a whole
    when one of its flops has no bit of that name or resets to another value, as in a re-encoded state."""
    registers = set(design.registers)
    matched = {}
    unmatched = []
    reshaped = set()
    for flop in flops:
        match = FLOP_NAME.fullmatch(flop.name)
        register = match and design.aliases.get(match.group("path"), match.group("path"))
        if not match or register not in registers:
            unmatched.append(flop.name)
            continue
        key = bit_key(register, match.group("bit"))
        reset = re.search(r"[01]", match.group("code"))
        if key not in trace.toggles or (reset and trace.initial[key] != reset.group(0)):
            reshaped.add(register)
        matched[flop.name] = (flop, key)

    lines = []
    covered = set()
    for name, (flop, key) in matched.items():
        if key[0] in reshaped:
            unmatched.append(name)
            continue
        covered.add(key)
        density = trace.toggles[key] / trace.length * DENSITY_UNIT_S
        duty = 1.0 - trace.high[key] / trace.length
        escaped = flop.name.replace("[", "\\[").replace("]", "\\]")
        lines.append(f"set_power_activity -pins [get_pins {{{escaped}/{flop.pin}}}] "
                     f"-density {density:.6g} -duty {duty:.6f}")
    uncovered = [key for key in trace.toggles if key[0] in registers and key not in covered]
    return Annotation(lines, len(lines), len(flops), sorted(unmatched, key=natural), ranges(uncovered))


def reference_cycles(trace):
    return trace.rises[(CLOCK, None)]


def tcl(annotation, trace, result):
    listing_cells = " ".join(annotation.unmatched) or "none"
    listing_bits = " ".join(annotation.uncovered) or "none"
    target = result.get("target_hz", 0) / 1e9
    return "\n".join([
        f"# Switching activity of pll_ctrl's flops over one calibration to lock at {target:.1f} GHz "
        f"(N = {result.get('ndiv')}), RTL in Icarus around the ring model at tt, from benches/activity.py",
        f"# Window of {trace.length * 1e9:.1f} ns, {reference_cycles(trace)} reference cycles from reset release "
        f"to the end of the first cycle with locked high",
        "# -density is in transitions per ps, the Liberty time unit that OpenSTA divides it by",
        f"# {annotation.annotated} of {annotation.flops} flops annotated",
        f"# {len(annotation.unmatched)} flops keep OpenSTA's own estimate: {listing_cells}",
        f"# RTL bits without a cell of their own: {listing_bits}",
        "if { abs([sta::unit_scale time] / 1e-12 - 1.0) > 1e-6 } {",
        "  error \"activity.tcl: its densities are per ps, and the time unit is [sta::unit_scale time] s\"",
        "}",
        *annotation.lines,
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.activity")
    parser.add_argument("out_dir", type=Path)
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    args = parser.parse_args(argv)
    started = time.time()
    output = args.out_dir / "activity.tcl"
    output.unlink(missing_ok=True)
    try:
        flops = read_netlist(args.netlist)
        design = read_rtl()
        vcd, result = simulate(args.out_dir, design)
        trace = read_vcd(vcd)
        annotation = annotate(trace, flops, design)
        if not annotation.annotated:
            raise ActivityError("no flop of the netlist matches a register of the RTL")
        output.write_text(tcl(annotation, trace, result))
    except (RuntimeError, OSError, ValueError) as error:
        log(f"activity: {error}")
        return 1
    log(f"calibration to band {result['band']} trim {result['trim']} and lock at N = {result['ndiv']} "
        f"(RTL, ring model at tt)")
    log(f"{len(annotation.unmatched)} flops left to OpenSTA, RTL bits without a cell: "
        f"{' '.join(annotation.uncovered) or 'none'}")
    print(f"annotated_flops = {annotation.annotated}")
    print(f"flops = {annotation.flops}")
    print(f"calibration_cycles = {reference_cycles(trace)}")
    log(f"activity: {total_seconds():.1f} s CPU, {time.time() - started:.1f} s wall")
    return 0


if __name__ == "__main__":
    sys.exit(main())
