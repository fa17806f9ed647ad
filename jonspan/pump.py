"""Pump currents, clamp voltages and detector pulses from the bias, pump, clamp and PFD decks."""

import re
from pathlib import Path

import numpy as np

from . import design, mismatch as threshold_mismatch
from .measure import MeasurementError, crossings
from .spice import ROOT, SimulationError, read_table, values

TRIM_BITS = 4
IREF_SOURCE_OHMS = 1e6
# The pump bench's second iref source, near ideal, for the study of the source's resistance
IREF_HIGH_OHMS = 100e6
ICP_SOURCE_LIMIT = 0.01
VREF_SOURCE_OHMS = 1e3
FILTER_LOAD_FARADS = 5e-12
# The benches' one clock driver (an inverter pair with wire loads), included by the decks that clock the PFD
CLOCK_DRIVER = "benches/models/bench_driver.sp"
EDGE_SECONDS = 18e-12
CLAMP_LOAD_FARADS = (0.5e-12, 5e-12)
CLAMP_LOAD_OHMS = 5e3
# Taps and leakage came out the same to six digits at 1, 2 and 4 ns, at every corner and wire scale
CLAMP_MAX_STEP = 4e-9


def trim_levels(code, vdd):
    """Full-swing levels of trim0..trim3 for one code."""
    if not 0 <= int(code) < 2 ** TRIM_BITS or int(code) != code:
        raise ValueError(f"trim code {code} is outside 0 to {2 ** TRIM_BITS - 1}")
    return [vdd if (int(code) >> bit) & 1 else 0.0 for bit in range(TRIM_BITS)]


def reference_sources(iref_ohms=IREF_SOURCE_OHMS):
    """iref through its source resistance (1 MOhm unless given) and vref through 1 kOhm; external parts, so
    not scaled by res_scale."""
    return "\n".join([
        "Iiref 0 iref {iref}",
        f"Riref iref 0 {iref_ohms:g}",
        "Vvref vref_source 0 {vref}",
        f"Rvref vref_source vref {VREF_SOURCE_OHMS:g}",
    ])


def _label(value):
    return f"{value * 1e4:.0f}" if value >= 0 else f"m{-value * 1e4:.0f}"


def _sweeps(points):
    """DC sweeps that cover the points: one sweep when they are evenly spaced, else one per point."""
    points = sorted(set(points))
    if len(points) > 2:
        steps = np.diff(points)
        if np.allclose(steps, steps[0], rtol=1e-6, atol=1e-12):
            return [(points[0], points[-1], float(steps[0]), points)]
    # a one-point sweep leaves scalars that cannot be indexed, so each lone point gets a second one
    return [(point, point + 0.01, 0.01, [point]) for point in points]


def pump_currents(session, codes, vcp_points, name="pump_currents", netlist=None, iref_ohms=IREF_SOURCE_OHMS):
    """Up (sink) and dn (source) currents in A at each trim code and vcp, from operating points, in the run
    named name with the session's netlist or the one given, and iref from a source of iref_ohms.

    Returns {(code, vcp): (up, dn)}. Both are positive for a pump of the right sign.
    """
    codes = [int(code) for code in codes]
    vcp_points = [float(vcp) for vcp in vcp_points]
    if not codes or not vcp_points:
        raise ValueError("no trim code or no vcp point to run")
    vdd = session.corner.vdd
    body = [
        reference_sources(iref_ohms),
        "Vdd vdd 0 {vdd}",
        "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
        "Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump",
        "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
        *[f"Vtrim{bit} trim{bit} 0 0" for bit in range(TRIM_BITS)],
        f"Vcp vcp 0 {design.VMID}",
        # The 50-high stacks defeat gmin stepping at ff, which then costs 8 s an operating point;
        # source stepping alone finds the same point in 1 s.
        ".option gminsteps=0",
        ".control",
    ]
    states = {"up": (vdd, 0.0, 0.0, vdd), "dn": (0.0, vdd, vdd, 0.0)}
    sweeps = _sweeps(vcp_points)
    names = {}
    for code in codes:
        for bit, level in enumerate(trim_levels(code, vdd)):
            body.append(f"alter vtrim{bit} dc = {level}")
        for state, (up, upb, dn, dnb) in states.items():
            body += [f"alter vup dc = {up}", f"alter vupb dc = {upb}", f"alter vdn dc = {dn}", f"alter vdnb dc = {dnb}"]
            sign = "-" if state == "up" else ""
            for start, stop, step, points in sweeps:
                body.append(f"dc vcp {start:.6g} {stop:.6g} {step:.6g}")
                for index, vcp in enumerate(points):
                    value = f"i_{state}_{code}_{_label(vcp)}"
                    names[(state, code, vcp)] = value
                    body += [f"let {value} = {sign}i(vcp)[{index}]", f"let {value}_at = v(vcp)[{index}]",
                             f"print {value} {value}_at"]
    body.append(".endc")
    log = session.run(name, "\n".join(body), netlist=netlist)
    found = values(log)
    result = {}
    for code in codes:
        for vcp in vcp_points:
            try:
                up = found[names[("up", code, vcp)]]
                dn = found[names[("dn", code, vcp)]]
                swept = [found[names[(state, code, vcp)] + "_at"] for state in states]
            except KeyError as error:
                raise SimulationError(f"{name}: no value for {error.args[0]}") from error
            if any(abs(at - vcp) > 1e-6 for at in swept):
                raise SimulationError(f"{name}: sweep point {swept} is not vcp = {vcp}")
            result[(code, vcp)] = (up, dn)
    return result


def currents_over_seeds(session, seeds, codes, vcp_points):
    """pump_currents under threshold mismatch, one netlist a seed: {seed: {(code, vcp): (up, dn)}}.

    The bias and pump blocks, and whatever they place, are taken from the session's netlist and get
    delvtrand drawn with sigma vth_sigma*sqrt(2/nfin), each place of a repeated subcircuit its own.
    """
    seeds = [int(seed) for seed in seeds]
    if not seeds:
        raise ValueError("no mismatch seed to run")
    vth_sigma = session.corner["vth_sigma"]
    text = threshold_mismatch.reachable(Path(session.netlist).read_text(), ["bias", "charge_pump"])
    result = {}
    for seed in seeds:
        # each seed has a netlist and a run name of its own and leaves the session's netlist alone, so
        # that other runs of the bench may go on beside these
        netlist = session.path(f"pump_seed{seed:02d}.spice")
        netlist.write_text(threshold_mismatch.apply(text, seed, vth_sigma))
        result[seed] = pump_currents(session, codes, vcp_points, name=f"pump_seed{seed:02d}", netlist=netlist)
    return result


def drawn_trim_ratios(netlist=None):
    """Icp at each trim code over Icp at the reset code, from the fins and stack lengths as drawn.

    Both currents follow the coarse mirror's stacks that the two high bits switch in, over the p diode's
    stacks that the two low bits leave in, each stack counted as nfin over its length in devices.
    """
    text = netlist if netlist is not None else (ROOT / "circuits" / "charge_pump.sp").read_text()
    lines = text.splitlines()
    blocks = threshold_mismatch._subcircuits(lines)
    if "charge_pump" not in blocks:
        raise ValueError("no charge_pump subcircuit")
    first, last = blocks["charge_pump"]
    scope = threshold_mismatch._Scope(threshold_mismatch._local_parameters(lines, first, last))
    strength = {}
    for index in range(first + 1, last):
        words = threshold_mismatch._tokens(threshold_mismatch._split(lines[index])[0])
        if not words or words[0][:1].upper() != "X":
            continue
        target = threshold_mismatch._target(words)
        if target not in blocks:
            continue
        start, end = blocks[target]
        length = sum(1 for line in lines[start + 1:end] if line.strip()[:1].upper() == "N")
        fins = threshold_mismatch._assignments(words[1:]).get("nfin")
        if fins is None or not length:
            continue
        value = scope.evaluate(fins, lines[index]) if fins.startswith("{") else float(fins)
        strength[words[0].lower()] = value / length
    units = (1, 2, 3)
    needed = ["xcoarse", "xpdiode"] + [f"xcoarse{unit}" for unit in units] + [f"xfine{unit}" for unit in units]
    missing = [name for name in needed if name not in strength]
    if missing:
        raise ValueError(f"charge_pump lacks {', '.join(missing)}")
    ratios = []
    for code in range(2 ** TRIM_BITS):
        group, fine = code >> 2, code & 3
        coarse = strength["xcoarse"] + sum(strength[f"xcoarse{unit}"] for unit in units if group >= unit)
        diode = strength["xpdiode"] + sum(strength[f"xfine{unit}"] for unit in units if fine < 4 - unit)
        ratios.append(coarse / diode)
    reference = ratios[design.RESET_TRIM]
    return tuple(ratio / reference for ratio in ratios)


def pump_supply_current(session, code=design.RESET_TRIM, vcp=0.25):
    """Supply current in A of the pump alone with up and dn low, bias and references external to vdd."""
    vdd = session.corner.vdd
    body = [
        reference_sources(),
        "Vdd vdd 0 {vdd}",
        "Vbias_supply vdd_bias 0 {vdd}",
        "Xbias iref vref ibias vlo vmid vhi vdd_bias 0 bias",
        "Xpump 0 upb 0 dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump",
        f"Vupb upb 0 {vdd}", f"Vdnb dnb 0 {vdd}",
        *[f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(trim_levels(code, vdd))],
        f"Vcp vcp 0 {vcp}",
        ".control", "op", "let pump_supply = -i(vdd)", "print pump_supply", ".endc",
    ]
    log = session.run("pump_supply", "\n".join(body))
    found = values(log)
    if "pump_supply" not in found:
        raise SimulationError("pump_supply: no supply current in the log")
    return found["pump_supply"]


def clamp_voltages(session, settle=3e-6, hold=1e-6):
    """vcp held at vlo, vhi and vmid by clamp codes 01, 11, 10 through the ladder, into the filter's capacitance.

    The codes follow each other from the operating point at code 10, each held for settle seconds, and vcp is read at the end
    of each. The run uses gear and starts 20 ns in, as the clamp settling run does, because trap, or
    a first edge at 1 ns, or 200 ps code edges stopped ngspice with a too-small step at node vref. Code 00 then leaves vcp free for hold seconds, and its drift gives the leakage of the
    open switches in A (positive into vcp), returned as "leak".
    """
    vdd = session.corner.vdd
    codes = [(1, "vlo"), (3, "vhi"), (2, "vmid"), (0, "free")]
    stop = 3 * settle + hold
    levels = {0: [(0.0, 0.0)], 1: [(0.0, 1.0)]}
    for index, (code, _) in enumerate(codes):
        start = index * settle + 20e-9
        for bit, points in levels.items():
            points += [(start, points[-1][1]), (start + EDGE_SECONDS, float((code >> bit) & 1))]
    load = (CLAMP_LOAD_FARADS[0] + CLAMP_LOAD_FARADS[1]) * session.corner["cap_scale"]
    free_start, free_stop = 3 * settle + 20e-9, stop - 2e-9
    body = [
        reference_sources(),
        "Vdd vdd 0 {vdd}",
        "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
        "Xclamp clamp0 clamp1 vlo vmid vhi vcp vdd 0 tune_clamp",
        # C1 on vcp and C2 behind R2, as in the loop filter; the tap buffer rings into a bare 5 pF
        f"Cload vcp 0 {{{CLAMP_LOAD_FARADS[0]:g}*cap_scale}}",
        f"Rload vcp load_mid {{{CLAMP_LOAD_OHMS:g}*res_scale}}",
        f"Cload_mid load_mid 0 {{{CLAMP_LOAD_FARADS[1]:g}*cap_scale}}",
        f"Vclamp0 clamp0 0 {pwl(levels[0], vdd)}",
        f"Vclamp1 clamp1 0 {pwl(levels[1], vdd)}",
        ".control",
        # With doubled wire loads gear alone stopped on a too-small step at vref on the vhi edge (tt, ss)
        "option method=gear gmin=1e-15 reltol=1e-4",
        f"tran 0.1n {stop:g} 0 {CLAMP_MAX_STEP:g}",
    ]
    for index, (_, name) in enumerate(codes[:3]):
        body.append(f"meas tran clamp_{name} find v(vcp) at={(index + 1) * settle - 2e-9:.6e}")
    body += [f"meas tran free_start find v(vcp) at={free_start:.6e}",
             f"meas tran free_stop find v(vcp) at={free_stop:.6e}",
             "let stop_reached = time[length(time)-1]", "print stop_reached", ".endc"]
    log = session.run("clamp_voltages", "\n".join(body), stop_time=stop)
    found = values(log)
    try:
        result = {name: found[f"clamp_{name}"] for _, name in codes[:3]}
        result["leak"] = drift_current(load, found["free_start"], found["free_stop"], free_stop - free_start)
    except KeyError as error:
        raise SimulationError(f"clamp_voltages: no value for {error.args[0]}") from error
    return result


def clock_edges(rise_times, period, high, edge=EDGE_SECONDS):
    """PWL points (time, level as 0 or 1) of a clock with the given rising edges."""
    points = [(0.0, 0.0)]
    for rise in rise_times:
        if rise <= points[-1][0] + edge:
            raise ValueError("clock edges overlap")
        fall = rise + high
        points += [(rise, 0.0), (rise + edge, 1.0), (fall, 1.0), (fall + edge, 0.0)]
        if high + edge >= period:
            raise ValueError("high time leaves no low phase")
    return points


def pwl(points, vdd):
    return "PWL(" + " ".join(f"{time:.9e} {level * vdd:g}" for time, level in points) + ")"


_PRESET = re.compile(r"^\s*((?:iref|ibias)|(?:xpump|xbias)\.[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def idle_preset(session, code, vcp, name="detector_preset"):
    """.ic lines that start the bias's and pump's nodes at their operating point with both currents steered
    to the dummy node and vcp at the given voltage. At ss and -40 C the PFD's deck found no operating point
    of its own, while this one, without the PFD and with source stepping alone, does."""
    vdd = session.corner.vdd
    body = [
        reference_sources(),
        "Vdd vdd 0 {vdd}",
        "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
        "Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump",
        "Vup up 0 0", f"Vupb upb 0 {vdd}", "Vdn dn 0 0", f"Vdnb dnb 0 {vdd}",
        *[f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(trim_levels(code, vdd))],
        f"Vcp vcp 0 {vcp}",
        ".option gminsteps=0",
        ".control", "op", "print all", ".endc",
    ]
    found = _PRESET.findall(session.run(name, "\n".join(body)))
    if not any(node == "xpump.pgate" for node, _ in found):
        raise SimulationError(f"{name}: the operating point holds no pump node")
    terms = [f"v({node})={float(value):.6f}" for node, value in found]
    return [".ic " + " ".join(terms[k:k + 8]) for k in range(0, len(terms), 8)]


def _detector_deck(session, fb_offsets, code, vcp, step, name, start):
    """Run the PFD, bias and pump into the 5 pF load with one ref cycle for each fb offset (fb later than ref
    by that much), from the pump's idle operating point with the detector in reset. The enable rises a
    nanosecond before the first ref edge. Returns the waveforms and the ref edges as placed."""
    vdd = session.corner.vdd
    preset = idle_preset(session, code, vcp, name=f"{name}_preset")
    period = 1.0 / session.corner["fref"]
    high = period / 2
    ref_rises = [start + index * period for index in range(len(fb_offsets))]
    fb_rises = [rise + offset for rise, offset in zip(ref_rises, fb_offsets)]
    stop = start + len(fb_offsets) * period
    body = [
        reference_sources(),
        "Vdd vdd 0 {vdd}",
        "Vdrive vdrive 0 {vdd}",
        f"Ven en_source 0 PWL(0 0 {start - 1e-9:.6e} 0 {start - 1e-9 + EDGE_SECONDS:.6e} {vdd})",
        f"Vref_source ref_source 0 {pwl(clock_edges(ref_rises, period, high), vdd)}",
        f"Vfb_source fb_source 0 {pwl(clock_edges(fb_rises, period, high), vdd)}",
        "Xref_drive ref_source ref vdrive 0 bench_driver",
        "Xfb_drive fb_source fb vdrive 0 bench_driver",
        "Xen_drive en_source en vdrive 0 bench_driver",
        "Xpfd ref fb en up upb dn dnb vdd 0 pfd",
        "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
        "Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump",
        *[f"Vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(trim_levels(code, vdd))],
        f"Cload vcp 0 {{{FILTER_LOAD_FARADS:g}*cap_scale}}",
        f".ic v(vcp)={vcp:g}",
        *preset,
        "",
        ".control",
        "option method=trap",
        f"tran {step:g} {stop:g} 0 {step:g}",
        f"wrdata {name}.txt v(up) v(dn) v(vcp) i(vdd) v(upb) v(dnb) v(xpump.dummy) v(ref)",
        "let stop_reached = time[length(time)-1]",
        "print stop_reached",
        ".endc",
    ]
    session.run(name, "\n".join(body), includes=(CLOCK_DRIVER,), stop_time=stop)
    table = read_table(session.path(f"{name}.txt"))
    names = ["up", "dn", "vcp", "supply", "upb", "dnb", "dummy", "ref"]
    waves = {label: table[index] for index, label in enumerate(names)}
    return {"waves": waves, "ref_rises": ref_rises, "period": period, "vdd": vdd}


def detector_run(session, cycles=2, offset=150e-12, code=design.RESET_TRIM, start=2e-9, vcp=0.25, step=1e-12,
                 name="detector"):
    """PFD driving the pump and a 5 pF load: cycles with coincident edges, then ref leading, then fb leading,
    from the bias's and pump's operating point with the detector in reset.

    Returns the waveforms and the times that bound each phase.
    """
    fb_offsets = [(0.0, offset, -offset)[index // cycles] for index in range(3 * cycles)]
    run = _detector_deck(session, fb_offsets, code, vcp, step, name, start)
    period = run["period"]
    bounds = [start + phase * cycles * period for phase in range(4)]
    return {"waves": run["waves"], "bounds": bounds, "period": period, "offset": offset, "vdd": run["vdd"]}


# The detector and pump's transfer about lock
TRANSFER_OFFSETS = (2e-12, 5e-12, 10e-12, 20e-12, 40e-12)
# Offsets of the first pass, which finds where the net charge a cycle is zero
ZERO_SEARCH_OFFSETS = (-6e-12, 0.0, 6e-12)
# Cycles at the first offset after the enable, before any charge is read
TRANSFER_LEAD_CYCLES = 2


def charge_per_cycle(run, capacitance):
    """Charge in C that the pump takes out of vcp in each ref cycle of a detector run, from vcp a quarter
    period before each ref edge and before the edge after it."""
    time, vcp = run["waves"]["vcp"]
    period = run["period"]
    samples = [rise - 0.25 * period for rise in run["ref_rises"]] + [run["ref_rises"][-1] + 0.75 * period]
    levels = np.array([value_at(time, vcp, when) for when in samples])
    return -capacitance * np.diff(levels)


def offset_charges(session, offsets, code, vcp, step, name, start=2e-9):
    """Charge out of vcp a cycle at each fb offset (fb later than ref), in one run that holds the first
    offset for the lead cycles and then one cycle at each offset."""
    offsets = [float(offset) for offset in offsets]
    if not offsets:
        raise ValueError("no offset to run")
    sequence = [offsets[0]] * TRANSFER_LEAD_CYCLES + offsets
    run = _detector_deck(session, sequence, code, vcp, step, name, start)
    charges = charge_per_cycle(run, FILTER_LOAD_FARADS * session.corner["cap_scale"])
    return charges[TRANSFER_LEAD_CYCLES:]


def find_zero_offset(session, code, vcp, step=1e-12, name="zero"):
    """The fb offset (s) at which the charge a cycle is zero, at one trim code and vcp.

    A first run holds ZERO_SEARCH_OFFSETS. Where the zero lies outside them, the straight line through their
    charges places it, and a second run brackets it within ZERO_SEARCH_OFFSETS of that place.
    """
    charges = offset_charges(session, ZERO_SEARCH_OFFSETS, code, vcp, step, name)
    if np.all(charges > 0) or np.all(charges < 0):
        slope, intercept = np.polyfit(ZERO_SEARCH_OFFSETS, charges, 1)
        if not slope > 0:
            raise MeasurementError(f"{name}: the charge a cycle does not rise with the fb offset")
        centre = -intercept / slope
        offsets = [centre + offset for offset in ZERO_SEARCH_OFFSETS]
        return zero_charge_offset(offsets, offset_charges(session, offsets, code, vcp, step, f"{name}_wide"))
    return zero_charge_offset(ZERO_SEARCH_OFFSETS, charges)


def transfer(session, code, vcp, step=1e-12, name="transfer", offsets=TRANSFER_OFFSETS, search_step=None):
    """The detector and pump's charge out of vcp a cycle at each of +-offsets about the fb offset where
    the net charge is zero, at one trim code and vcp.

    The search (at search_step, the step unless given) finds the zero-charge offset and a last run reads
    the charges about it. Returns {"zero": offset in s, "offsets": offsets about zero in s, "charges": C at
    each}.
    """
    zero = find_zero_offset(session, code, vcp, search_step or step, f"{name}_zero")
    about = np.array(sorted([-offset for offset in offsets] + list(offsets)))
    charges = offset_charges(session, zero + about, code, vcp, step, name)
    return {"zero": zero, "offsets": about, "charges": charges}


def zero_charge_offset(offsets, charges):
    """The offset where the charge a cycle crosses zero, by linear interpolation between the two points
    that bracket it, from charges that rise with the offset."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape or offsets.size < 2 or not np.all(np.isfinite(charges)):
        raise MeasurementError("the zero search needs two or more finite charges, one an offset")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(charges) <= 0):
        raise MeasurementError("the charge a cycle does not rise with the fb offset")
    if not charges[0] <= 0 <= charges[-1]:
        raise MeasurementError(f"no zero charge between offsets {offsets[0] * 1e12:g} and {offsets[-1] * 1e12:g} ps")
    return float(np.interp(0.0, charges, offsets))


def transfer_slope(offsets, charges, offset):
    """(Q(+offset) - Q(-offset)) / (2 offset) in A, from charges read at offsets about the zero."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offset <= 0:
        raise MeasurementError("the slope's offset must be positive")
    found = []
    for side in (offset, -offset):
        match = np.flatnonzero(np.isclose(offsets, side, rtol=0, atol=1e-15))
        if match.size != 1:
            raise MeasurementError(f"no single charge at {side * 1e12:+g} ps")
        found.append(charges[match[0]])
    if not np.all(np.isfinite(found)):
        raise MeasurementError("a charge is not finite")
    return float((found[0] - found[1]) / (2 * offset))


# Measurements

def offsets_at(edges, time, first, second):
    """first less second at each edge time."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0:
        raise MeasurementError("no edge to read the offset at")
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise MeasurementError("an edge lies outside the run")
    return np.interp(edges, time, first) - np.interp(edges, time, second)


def dummy_offsets(run):
    """The dummy node less vcp at each rising ref edge of a detector run."""
    time, ref = run["waves"]["ref"]
    edges = crossings(time, ref, run["vdd"] / 2, "rise")
    return offsets_at(edges, time, run["waves"]["dummy"][1], run["waves"]["vcp"][1])


def largest_magnitude(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasurementError("no finite value to pick the largest from")
    return float(values[np.argmax(np.abs(values))])


def pulse_widths(time, value, level):
    """Widths of the high pulses of a waveform: each rising crossing to the next falling one."""
    rises = crossings(time, value, level, "rise")
    falls = crossings(time, value, level, "fall")
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise MeasurementError("no complete high pulse")
    return np.array(widths)


def window_variation(current_by_vcp, center=design.VMID, low=design.VTUNE_WINDOW[0], high=design.VTUNE_WINDOW[1]):
    """Largest |I(vcp) / I(center) - 1| over low <= vcp <= high, as a fraction."""
    if center not in current_by_vcp:
        raise MeasurementError(f"no current at vcp = {center}")
    reference = current_by_vcp[center]
    if not np.isfinite(reference) or reference <= 0:
        raise MeasurementError(f"current {reference} at vcp = {center} is not positive")
    inside = [current for vcp, current in current_by_vcp.items() if low - 1e-9 <= vcp <= high + 1e-9]
    if len(inside) < 2 or min(vcp for vcp in current_by_vcp) > low + 1e-9 or max(current_by_vcp) < high - 1e-9:
        raise MeasurementError("the points do not span the window")
    inside = np.asarray(inside, dtype=float)
    if not np.all(np.isfinite(inside)):
        raise MeasurementError("non-finite current in the window")
    return float(np.max(np.abs(inside / reference - 1.0)))


def mismatch(up, dn):
    """|up - dn| over their mean, as a fraction."""
    if not (np.isfinite(up) and np.isfinite(dn)) or up <= 0 or dn <= 0:
        raise MeasurementError(f"currents {up}, {dn} are not both positive")
    return abs(up - dn) / (0.5 * (up + dn))


def largest_trim_step(current_by_code):
    """Largest ratio step I(k+1) / I(k) - 1 over consecutive codes; the current must rise with the code."""
    codes = sorted(current_by_code)
    if len(codes) < 2 or codes != list(range(codes[0], codes[-1] + 1)):
        raise MeasurementError("trim codes must be two or more consecutive codes")
    currents = np.array([current_by_code[code] for code in codes], dtype=float)
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasurementError("trim currents must be positive")
    steps = currents[1:] / currents[:-1] - 1.0
    if np.any(steps <= 0):
        raise MeasurementError(f"current does not rise with the code (step {steps.min():+.3%})")
    return float(steps.max())


def _finite_waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or not time.size:
        raise MeasurementError("time and value must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasurementError("waveform holds a non-finite sample")
    return time, value


def trim_ratio_error(current_by_code, drawn, reference=design.RESET_TRIM):
    """Largest |I(code) / I(reference) / drawn[code] - 1| over the codes measured."""
    if reference not in current_by_code:
        raise MeasurementError(f"no current at the reference code {reference}")
    currents = {code: float(value) for code, value in current_by_code.items()}
    if not all(np.isfinite(value) and value > 0 for value in currents.values()):
        raise MeasurementError("trim currents must be positive")
    if len(currents) < 2 or any(not 0 <= code < len(drawn) for code in currents):
        raise MeasurementError("codes must be two or more codes of the drawn table")
    return max(abs(value / currents[reference] / drawn[code] - 1.0) for code, value in currents.items())


def largest_change(first, second):
    """Largest |second / first - 1| over the points of two current tables, as a fraction. A point may hold
    one current or several (up and dn), each compared with its own."""
    if not first or set(first) != set(second):
        raise MeasurementError("the two current tables must hold the same points")
    worst = 0.0
    for key in first:
        before = np.atleast_1d(np.asarray(first[key], dtype=float))
        after = np.atleast_1d(np.asarray(second[key], dtype=float))
        if before.shape != after.shape:
            raise MeasurementError(f"the tables hold different currents at {key}")
        if not (np.all(np.isfinite(before)) and np.all(np.isfinite(after))) or np.any(before <= 0) or np.any(after <= 0):
            raise MeasurementError(f"currents at {key} are not positive")
        worst = max(worst, float(np.max(np.abs(after / before - 1.0))))
    return worst


def smallest_source_resistance(change, low=IREF_SOURCE_OHMS, high=IREF_HIGH_OHMS, limit=ICP_SOURCE_LIMIT):
    """Smallest iref source resistance (Ohm) that keeps Icp within limit of its value at high, from the change
    measured between sources of low and high Ohm.

    The source's resistance takes V(iref)/R from iref, and the bias diode holds V(iref) whatever the code,
    so the change goes with the conductance 1/R - 1/high.
    """
    values = np.array([change, low, high, limit], dtype=float)
    if not np.all(np.isfinite(values)) or change <= 0 or limit <= 0 or not 0 < low < high:
        raise MeasurementError(f"change {change}, resistances {low} and {high} and limit {limit} do not make a study")
    return 1.0 / (1.0 / high + limit / change * (1.0 / low - 1.0 / high))


def clamp_supply_current(session, code=3):
    """Supply current in A of the clamp alone (decode and tap buffer) holding vcp on a 5 pF load."""
    vdd = session.corner.vdd
    body = [
        reference_sources(),
        "Vbias_supply vdd_bias 0 {vdd}",
        "Xbias iref vref ibias vlo vmid vhi vdd_bias 0 bias",
        "Vdd vdd 0 {vdd}",
        "Xclamp clamp0 clamp1 vlo vmid vhi vcp vdd 0 tune_clamp",
        f"Vclamp0 clamp0 0 {vdd * (code & 1)}",
        f"Vclamp1 clamp1 0 {vdd * ((code >> 1) & 1)}",
        f"Cload vcp 0 {FILTER_LOAD_FARADS:g}",
        ".control", "op", "let clamp_supply = -i(vdd)", "print clamp_supply", ".endc",
    ]
    found = values(session.run("clamp_supply", "\n".join(body)))
    if "clamp_supply" not in found:
        raise SimulationError("clamp_supply: no supply current in the log")
    return found["clamp_supply"]


def value_at(time, value, when):
    """Linear interpolation of a waveform at one time inside it."""
    time, value = _finite_waveform(time, value)
    if not np.isfinite(when) or when < time[0] or when > time[-1]:
        raise MeasurementError(f"time {when} is outside the waveform")
    return float(np.interp(when, time, value))


def sign_check(vcp_changes, expected):
    """1 when ref leading lowers vcp and fb leading raises it, each by at least a quarter of expected."""
    ref_leading, fb_leading = vcp_changes
    if expected <= 0:
        raise MeasurementError("expected change must be positive")
    return int(ref_leading < -0.25 * expected and fb_leading > 0.25 * expected)


def drift_current(capacitance, start_voltage, stop_voltage, duration):
    """Current into a capacitor that moves it from start_voltage to stop_voltage over duration."""
    if capacitance <= 0 or duration <= 0:
        raise MeasurementError("capacitance and duration must be positive")
    return capacitance * (stop_voltage - start_voltage) / duration


def average_over(time, value, start, stop):
    """Time average of a waveform over [start, stop]."""
    time, value = _finite_waveform(time, value)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasurementError("averaging window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    return float(np.mean(np.interp(grid, time, value)))
