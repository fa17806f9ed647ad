"""Loop bench at N = 16 (4.0 GHz): the settling run with its two reference steps, and the transistor runs."""

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from jonspan import design, lock, lockpoint, model, pump, sizing
from jonspan.calibration import CalibrationError
from jonspan.cputime import cpu_seconds, total_seconds
from jonspan.measure import MeasurementError, crossings, phase_errors
from jonspan.spice import ROOT, Session, SimulationError, read_table

CELLS = ["pfd", "charge_pump", "loop_filter", "tune_clamp", "ring_vco", "lane_buffer",
         "prescaler", "feedback_counter", "div8", "bias"]
N = design.LOCK_N
RESET_TRIM = design.RESET_TRIM
EDGE = 20e-12
POWER_UP = 1e-9

# Settling run
PHASE_STEP = 40e-12
SETTLING_STEP = 2e-12
SETTLED_FRACTION = 0.02
SETTLING_MARGIN = 1.0
SETTLED_MEAN_CYCLES = 5
FIRST_REF = 2e-9

# Transistor runs
TRANSISTOR_OFFSET = 20e-12
# Five cycles after the detector's release: the 1e-4 free-running tolerance then allows 2 ps of drift
# against the 20 ps offset judged, and the first cycles' pulses carry the correction's sign.
TRANSISTOR_CYCLES = 5
TRANSISTOR_STEP = 2e-12
# The supply ramp couples into vtune through the header's gate, and the filter settles that kick over about
# 20 ns (tt), so the free-running period is read in the seventh cycle and ref is aligned after it.
FREE_CYCLES = 7
FREE_TOLERANCE = 1e-4
FREE_ATTEMPTS = 4
# The settling run is each loop run's longest chain, and the sign-off starts the loop runs last, so the
# transistor runs beside it give way to it and to the other benches' runs (a lower priority, same results).
TRANSISTOR_NICE = 10

FAILURES = (SimulationError, MeasurementError, CalibrationError, model.ModelError, lockpoint.LockPointError)


def log(message):
    print(message, file=sys.stderr, flush=True)


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def code_sources(codes):
    """Static codes from full-swing sources through 1 kOhm."""
    lines = []
    for net, level in codes.items():
        lines.append(f"V_{net} {net}_source 0 {{{'vdd' if level else 0}}}")
        lines.append(f"R_{net} {net}_source {net} 1k")
    return "\n".join(lines)


def reference_pwl(rises, period):
    """A PWL clock with the given rising edges, each high for half a period."""
    high = period / 2 - EDGE
    points = ["0 0"]
    for rise in rises:
        points += [f"{rise:.7e} 0", f"{rise + EDGE:.7e} {{vdd}}", f"{rise + EDGE + high:.7e} {{vdd}}",
                   f"{rise + 2 * EDGE + high:.7e} 0"]
    return "pwl(" + " ".join(points) + ")"


def reference_clock(rises, period):
    return (f"V_ref ref_source 0 {reference_pwl(rises, period)}\n"
            "X_ref_driver ref_source ref vdd 0 bench_driver")


def phase_loop(session, point, trim=RESET_TRIM):
    """The event model at the lock point with the corner's filter spread and pump currents at trim."""
    corner = session.corner
    parts = sizing.filter_from_netlist(session.netlist.read_text(), corner["res_scale"], corner["cap_scale"],
                                       point.header)
    up, down = point.currents[trim]
    return model.PhaseLoop(parts, up, down, point.kvco, point.ring_at(point.vlock), point.vlock, N, point.fref)


# Settling run

def settling_plan(loop, point):
    """Cycles of each of the three segments, from the model's settling after a 40 ps step."""
    period = 1 / loop.fref
    probe = model.phase_step(loop, point.vlock, PHASE_STEP, 400)
    settled = model.settling_cycles(probe, SETTLED_FRACTION * PHASE_STEP)
    cycles = math.ceil(SETTLING_MARGIN * settled) + lock.WINDOW_CYCLES
    log(f"settling plan: the model settles to {SETTLED_FRACTION * PHASE_STEP * 1e12:.1f} ps in {settled} cycles "
        f"({settled * period * 1e9:.0f} ns), so each segment runs {cycles} cycles")
    return [(cycles, 0.0), (cycles, PHASE_STEP), (cycles, 0.0)]


def settling_run(session, point, segments, behavioural=(), name="settling"):
    """PFD, pump, bias, clamp and filter with the fitted behavioural ring and dividers, from vtune at the lock
    point and fb 40 ps late. The reference then steps by each segment's shift. Blocks named in behavioural are
    replaced by the bench models of the same ports."""
    def block(cell):
        return f"behavioural_{cell}" if cell in behavioural else cell

    pump_extra = f" icp={point.icp[RESET_TRIM]:.6e}" if "charge_pump" in behavioural else ""
    # the XSPICE detector stopped on "timestep too small" with a 4 ps step and ran with 1 ps
    max_step = 1e-12 if "pfd" in behavioural else SETTLING_STEP
    period = 1 / point.fref
    k2, k1, f0 = point.fit
    rises = model.stepped_reference(period, segments, FIRST_REF)
    stop = rises[-1] + 0.75 * period
    phase0 = 1 - (FIRST_REF + EDGE / 2 + PHASE_STEP) * point.fref
    codes = code_sources({**bits("trim", RESET_TRIM, 4), "clamp0": 0, "clamp1": 0})
    body = f"""
.include {ROOT / pump.CLOCK_DRIVER}
.include {ROOT / 'benches/models/behavioural_ring_divider.sp'}
.include {ROOT / 'benches/models/behavioural_blocks.sp'}
V_vdd vdd 0 {{vdd}}
{pump.reference_sources()}
{codes}
V_en en_source 0 pwl(0 0 1n 0 {1e-9 + EDGE:.4e} {{vdd}})
R_en en_source en 1k
{reference_clock(rises, period)}
Xbias iref vref ibias vlo vmid vhi vdd 0 {block("bias")}
Xpfd ref fb en up upb dn dnb vdd 0 {block("pfd")}
Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 {block("charge_pump")}{pump_extra}
Xclamp clamp0 clamp1 vlo vmid vhi vcp vdd 0 {block("tune_clamp")}
Xfilter vcp vtune 0 loop_filter
Xring vtune fb_raw vdd 0 behavioural_ring_divider f0={f0:.8e} k1={k1:.8e} k2={k2:.8e} v0={point.vlock:.6f} n={N} ctune={point.header:.4e}
X_fb_driver fb_raw fb vdd 0 bench_driver
.ic v(vcp)={point.vlock:.6f} v(vtune)={point.vlock:.6f} v(xfilter.mid)={point.vlock:.6f} v(xring.phase)={phase0:.8f}
* only the waveforms read back are kept, because every node of the run held about 1 GB
.save v(ref) v(fb) v(vtune) v(up) v(dn)
.tran 1p {stop:.6e} 0 {max_step:.3e}
.control
run
wrdata {name}.txt v(ref) v(fb) v(vtune) v(up) v(dn)
let stop_reached = time[length(time)-1]
print stop_reached
.endc
"""
    session.run(name, body, stop_time=stop)
    cpu = session.cpu[name]
    (time, ref), (_, fb), (_, vtune), _, _ = read_table(session.path(f"{name}.txt"))
    vdd = session.corner.vdd
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    fb_edges = crossings(time, fb, vdd / 2, "rise")
    verdict = lock.settling_verdict(ref_edges, fb_edges, float(vtune[-1]), point.clamp[::2], period)
    log(f"{name} run: {'locked' if verdict.locked else 'not locked'}, static phase error "
        f"{verdict.static_phase_error * 1e12:.2f} ps, fb period {verdict.fb_period * 1e9:.5f} ns, "
        f"spread {verdict.phase_spread * 1e12:.2f} ps, vtune {verdict.vtune:.4f} V, {cpu:.0f} s CPU")
    for reason in verdict.reasons:
        log(f"{name} run: {reason}")
    errors = errors_by_cycle(ref_edges, fb_edges, rises - rises[0] + ref_edges[0], period)
    return verdict, cpu, errors


def errors_by_cycle(ref_edges, fb_edges, expected, period):
    """fb minus ref at each expected ref edge, from the measured edges; every expected edge needs one."""
    expected = np.asarray(expected, dtype=float)
    times, errors = phase_errors(ref_edges, fb_edges)
    result = np.full(expected.size, np.nan)
    for when, error in zip(times, errors):
        index = int(np.argmin(np.abs(expected - when)))
        if abs(expected[index] - when) < 0.25 * period:
            result[index] = error
    if np.any(np.isnan(result)):
        missing = int(np.count_nonzero(np.isnan(result)))
        raise MeasurementError(f"{missing} of {expected.size} reference cycles have no phase error")
    return result


def step_agreement(measured, predicted, segments):
    """Worse of the two steps' differences between run and model, each less its settled value before the
    step, over the run's peak deviation (%)."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.size != predicted.size or measured.size != sum(cycles for cycles, _ in segments):
        raise model.ModelError("the run, the model and the segments differ in length")
    results = []
    start = segments[0][0]
    for cycles, _ in segments[1:]:
        before = slice(start - SETTLED_MEAN_CYCLES, start)
        results.append(model.step_error_pct(measured[start:start + cycles], predicted[start:start + cycles],
                                            float(np.mean(measured[before])), float(np.mean(predicted[before]))))
        start += cycles
    return max(results), results


def model_response(loop, point, segments):
    period = 1 / loop.fref
    rises = model.stepped_reference(period, segments, model.first_edge(loop))
    response = model.simulate(loop, model.locked_start(loop, point.vlock, PHASE_STEP), rises)
    errors = response.phase_errors()
    if errors.size != rises.size:
        raise model.ModelError("the model lost an fb edge")
    return errors


# Transistor runs

def tied_codes(codes):
    """Static codes tied to the rails through 1 kOhm, so that they follow the supply's ramp."""
    return "\n".join(f"R_{net} {'vdd' if level else 0} {net} 1k" for net, level in codes.items())


def core_instance(point, en_line):
    lanes = " ".join(f"lane{l}_ph{p}" for l in range(4) for p in range(8))
    codes = {**bits("band", point.band, 4), **bits("trim", RESET_TRIM, 4), **bits("n", N, 5),
             "clamp0": 0, "clamp1": 0}
    loads = "\n".join(f"C_{name} {name} 0 {{lane_load}}" for name in lanes.split())
    band = " ".join(f"band{k}" for k in range(4))
    trim = " ".join(f"trim{k}" for k in range(4))
    ndiv = " ".join(f"n{k}" for k in range(5))
    return f"""
.include {ROOT / 'circuits/jonspan_core.sp'}
.include {ROOT / pump.CLOCK_DRIVER}
V_vdd vdd 0 pwl(0 0 {POWER_UP:.3e} {{vdd}})
{tied_codes(codes)}
{en_line}
R_en en_source en 1k
Xcore ref iref vref en {band} {trim} {ndiv} clamp0 clamp1 {lanes} fb div8 vdd 0 jonspan_core
{loads}
C_fb fb 0 {{wire_cap*wire_scale}}
C_div8 div8 0 {{wire_cap*wire_scale}}
"""


BIAS_PRESET = re.compile(r"^\s*((?:iref|ibias|vlo|vmid|vhi)|(?:xpump|xbias|xclamp)\.[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def bias_preset(session, point):
    """.ic lines that start the pump's, bias's and clamp's nodes at their operating point with the detector idle.

    The pump's long stacks load iref and the p mirror's gate with picofarads, which iref charges over tens of
    nanoseconds after a supply ramp, so a run from rest would enable the detector before the pump's currents
    and its dummy node had settled.
    """
    vdd = session.corner.vdd
    trim = [f"V_trim{bit} trim{bit} 0 {vdd if (RESET_TRIM >> bit) & 1 else 0}" for bit in range(4)]
    body = "\n".join([pump.reference_sources(), "V_vdd vdd 0 {vdd}", "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
                      "Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump",
                      "Xclamp clamp0 clamp1 vlo vmid vhi vcp vdd 0 tune_clamp",
                      "V_up up 0 0", f"V_upb upb 0 {vdd}", "V_dn dn 0 0", f"V_dnb dnb 0 {vdd}", *trim,
                      "V_clamp0 clamp0 0 0", "V_clamp1 clamp1 0 0", f"V_vcp vcp 0 {point.vlock:.6f}",
                      ".control", "option gminsteps=0", "op", "print all", ".endc"])
    log = session.run("bias_preset", body, nice=TRANSISTOR_NICE)
    found = BIAS_PRESET.findall(log)
    if not any(name == "xpump.pgate" for name, _ in found):
        raise SimulationError("bias_preset: the operating point holds no pump node")
    terms = [f"v({name if name == 'iref' else 'xcore.' + name})={float(value):.6f}" for name, value in found]
    return "\n".join(".ic " + " ".join(terms[k:k + 8]) for k in range(0, len(terms), 8))



def transistor_deck(point, vtune0, stop, name, step, ref_rises, en_time=None, preset=""):
    """The whole IP from a supply ramp with every node at 0 V but the filter's, which start at vtune0.
    The dividers' dynamic nodes have no DC operating point, so the run starts from uic. Without en_time the
    detector is held in reset for the whole run."""
    period = 1 / point.fref
    if en_time is None:
        en_line = "V_en en_source 0 0"
    else:
        en_line = f"V_en en_source 0 pwl(0 0 {en_time:.6e} 0 {en_time + EDGE:.6e} {{vdd}})"
    return f"""
{core_instance(point, en_line)}
{pump.reference_sources()}
{reference_clock(ref_rises, period)}
.ic v(xcore.vcp)={vtune0:.6f} v(xcore.vtune)={vtune0:.6f} v(xcore.xfilter.mid)={vtune0:.6f}
{preset}
.save v(ref) v(fb) v(xcore.vtune) v(xcore.ph0) v(xcore.up) v(xcore.dn) i(v_vdd)
.tran 1p {stop:.6e} 0 {step:.3e} uic
.control
run
wrdata {name}.txt v(ref) v(fb) v(xcore.vtune) v(xcore.ph0) v(xcore.up) v(xcore.dn) i(v_vdd)
let stop_reached = time[length(time)-1]
print stop_reached
.endc
"""


def read_run(session, name):
    (time, ref), (_, fb), (_, vtune), (_, ph0), (_, up), (_, down), (_, supply) = read_table(
        session.path(f"{name}.txt"))
    return dict(time=time, ref=ref, fb=fb, vtune=vtune, ph0=ph0, up=up, down=down, supply=supply)


def free_run(session, point, vtune0, step, name="free", preset=""):
    """Preset vtune, iterated on the free-running fb period with the detector held in reset, to 1e-4.
    The reference runs too, so that its driver's delay is known when ref is aligned to fb."""
    period = 1 / point.fref
    vdd = session.corner.vdd
    rises = FIRST_REF + period * np.arange(FREE_CYCLES)
    cpu = 0.0
    for attempt in range(FREE_ATTEMPTS):
        stop = (FREE_CYCLES + 0.5) * period
        run_name = f"{name}{attempt}"
        session.run(run_name, transistor_deck(point, vtune0, stop, run_name, step, rises, preset=preset),
                    stop_time=stop, nice=TRANSISTOR_NICE)
        cpu += session.cpu[run_name]
        run = read_run(session, run_name)
        fb_edges = crossings(run["time"], run["fb"], vdd / 2, "rise")
        ref_edges = crossings(run["time"], run["ref"], vdd / 2, "rise")
        if fb_edges.size < 3 or ref_edges.size != rises.size:
            raise SimulationError(f"the free run gave {fb_edges.size} fb and {ref_edges.size} ref edges "
                                  f"in {FREE_CYCLES} cycles")
        fb_period = fb_edges[-1] - fb_edges[-2]
        error = fb_period / period - 1
        log(f"free run {attempt}: fb period {fb_period * 1e9:.6f} ns ({error:+.2e}) at vtune {vtune0:.6f} V")
        if abs(error) < FREE_TOLERANCE:
            delay = float(np.mean(ref_edges - rises))
            return dict(vtune=vtune0, fb_edges=fb_edges, error=error, ref_delay=delay, cpu=cpu)
        vtune0 += error * N * point.fref / point.kvco
    raise SimulationError(f"the free-running fb period is still {error:+.2e} off after {FREE_ATTEMPTS} runs")


def transistor_run(session, point, free, offset, cycles=TRANSISTOR_CYCLES, step=TRANSISTOR_STEP, name="transistor",
                   enable=True, preset=""):
    """Whole transistor IP from the free run's start, the detector enabled with ref offset ahead of fb's
    second-to-last free-run edge at the detector's input, for cycles reference periods. Without enable the
    detector stays in reset, which gives the baseline that the corrections are judged against."""
    period = 1 / point.fref
    # the first fb edges come from the counter's start-up, so ref is aligned to a later one
    ref_first = free["fb_edges"][-2] - offset - free["ref_delay"]
    if ref_first - 0.5 * period < 2 * POWER_UP:
        raise SimulationError(f"the fb edge at {free['fb_edges'][-2] * 1e9:.2f} ns is too early to align ref to")
    en_time = ref_first - 0.5 * period
    stop = ref_first + cycles * period
    rises = ref_first + period * np.arange(cycles)
    session.run(name, transistor_deck(point, free["vtune"], stop, name, step, rises, en_time if enable else None,
                                      preset), stop_time=stop, nice=TRANSISTOR_NICE)
    return dict(read_run(session, name), en_time=en_time, stop=stop, cpu=session.cpu[name], offset=offset)


def high_time(time, value, level, start):
    """Time that value spends above level after start."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise MeasurementError("a waveform holds a non-finite sample or time runs back")
    after = time >= start
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no samples after the start")
    dt = np.diff(time[after])
    return float(np.sum(dt * (value[after][1:] > level)))


def mean_power(time, supply_current, vdd, start, stop):
    """Mean power (W) drawn from vdd over [start, stop], from the current into the source's positive node."""
    time = np.asarray(time, dtype=float)
    supply_current = np.asarray(supply_current, dtype=float)
    if time.shape != supply_current.shape or not (np.all(np.isfinite(time)) and np.all(np.isfinite(supply_current))):
        raise MeasurementError("the supply current is garbled")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError("the power window lies outside the run")
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError("too few samples in the power window")
    return float(-np.trapezoid(supply_current[window], time[window]) / (time[window][-1] - time[window][0]) * vdd)


def transistor_checks(session, point, run, baseline):
    """Right count, direction of the correction against the held baseline, and power over the last four
    reference cycles."""
    vdd = session.corner.vdd
    period = 1 / point.fref
    time, en_time = run["time"], run["en_time"]
    fb_edges = crossings(time, run["fb"], vdd / 2, "rise")
    ring_edges = crossings(time, run["ph0"], float(np.median(run["ph0"])), "rise")
    counts = lock.ring_cycles_per_fb(ring_edges, fb_edges[fb_edges > en_time])
    count_ok = bool(counts.size >= TRANSISTOR_CYCLES - 2 and np.all(counts == N))

    up_width = high_time(time, run["up"], vdd / 2, en_time)
    down_width = high_time(time, run["down"], vdd / 2, en_time)
    change = correction(time, run["vtune"], baseline["time"], baseline["vtune"], en_time)
    fb_lags = run["offset"] > 0
    sign_ok = lock.correction_sign_ok(0.0, change, up_width, down_width, fb_lags=fb_lags,
                                      kvco_sign=int(np.sign(point.kvco)), least=1e-5)
    # the run ends within a step of its stop time, so the window is taken from its last sample
    power = mean_power(time, run["supply"], vdd, time[-1] - 4 * period, time[-1])
    log(f"transistor run {run['offset'] * 1e12:+.0f} ps: ring cycles per fb {[int(c) for c in counts]}, "
        f"up {up_width * 1e12:.0f} ps, down {down_width * 1e12:.0f} ps, vtune {change * 1e3:+.4f} mV from the "
        f"baseline, power {power * 1e3:.3f} mW, {run['cpu']:.0f} s CPU")
    return dict(count_ok=count_ok, sign_ok=sign_ok, power=power, change=change, counts=counts)


def correction(time, vtune, base_time, base_vtune, start):
    """Mean of vtune less the baseline's after start. The supply ramp leaves vtune drifting by as much as one
    cycle's correction, so each run is judged against the same start with the detector held."""
    time = np.asarray(time, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    base_time = np.asarray(base_time, dtype=float)
    base_vtune = np.asarray(base_vtune, dtype=float)
    for values in (time, vtune, base_time, base_vtune):
        if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
            raise MeasurementError("a vtune waveform is missing or garbled")
    stop = min(time[-1], base_time[-1])
    if not time[0] <= start < stop or base_time[0] > start:
        raise MeasurementError("the runs do not cover the time after the detector is enabled")
    grid = np.linspace(start, stop, 2001)
    return float(np.mean(np.interp(grid, time, vtune) - np.interp(grid, base_time, base_vtune)))


def transistor_pair(session, point, vtune0, step=TRANSISTOR_STEP):
    """The free run, then the held baseline and +20 ps and -20 ps from the same start, side by side. Both
    counts must hold and the two corrections must move vtune in opposite directions."""
    preset = bias_preset(session, point)
    free = free_run(session, point, vtune0, step, preset=preset)
    log(f"free runs: {free['cpu']:.0f} s CPU, ref driver delay {free['ref_delay'] * 1e12:.1f} ps")
    runs = {"held": (TRANSISTOR_OFFSET, False), "lag": (TRANSISTOR_OFFSET, True), "lead": (-TRANSISTOR_OFFSET, True)}
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = {label: pool.submit(transistor_run, session, point, free, offset, step=step,
                                      name=f"transistor_{label}", enable=enable, preset=preset)
                   for label, (offset, enable) in runs.items()}
    done = {label: future.result() for label, future in futures.items()}
    baseline = done["held"]
    log(f"held baseline: {baseline['cpu']:.0f} s CPU")
    results = {label: dict(transistor_checks(session, point, done[label], baseline), cpu=done[label]["cpu"])
               for label in ("lag", "lead")}
    opposite = results["lag"]["change"] * results["lead"]["change"] < 0
    ok = bool(opposite and all(entry["count_ok"] and entry["sign_ok"] for entry in results.values()))
    free["cpu"] += baseline["cpu"]
    return ok, free, results


def halving(step):
    """The transistor pair at step and at half of it, at the session's corner."""
    session = Session("loop_halving", CELLS)
    try:
        start = cpu_seconds()
        point = lockpoint.measure(session)
        log(f"lock point: {cpu_seconds() - start:.0f} s CPU")
        outcome = {}
        for trial in (step, step / 2):
            ok, _, results = transistor_pair(session, point, point.vlock, step=trial)
            outcome[trial] = results
            for label, entry in results.items():
                log(f"step {trial * 1e12:g} ps, {label}: counts {[int(c) for c in entry['counts']]}, "
                    f"vtune change {entry['change'] * 1e3:+.3f} mV, count {entry['count_ok']}, sign {entry['sign_ok']}, "
                    f"{entry['cpu']:.0f} s CPU")
    except FAILURES as error:
        log(f"step halving failed: {error}")
        return 1
    same = all(outcome[step][label]["count_ok"] == outcome[step / 2][label]["count_ok"]
               and np.sign(outcome[step][label]["change"]) == np.sign(outcome[step / 2][label]["change"])
               for label in ("lag", "lead"))
    print(f"halving_same = {int(same)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop")
    parser.add_argument("--halve", type=float, metavar="STEP",
                        help="run only the transistor pair at STEP seconds and at half of it")
    args = parser.parse_args(argv)
    if args.halve:
        return halving(args.halve)

    session = Session("loop", CELLS)
    log(f"loop bench at {session.corner.name}, wire_scale {session.corner['wire_scale']:g}")
    try:
        start = cpu_seconds()
        point = lockpoint.measure(session)
        point_cpu = cpu_seconds() - start
        log(f"lock point: {point_cpu:.0f} s CPU")

        loop = phase_loop(session, point)
        segments = settling_plan(loop, point)
        # The settling run and the transistor runs are independent, so they run side by side; the free run
        # starts from the lock point's vtune and iterates it to the free-running tolerance.
        with ThreadPoolExecutor(2) as pool:
            settling = pool.submit(settling_run, session, point, segments)
            pair = pool.submit(transistor_pair, session, point, point.vlock)
        verdict, settling_cpu, measured = settling.result()
        pair_ok, free, results = pair.result()
        agreement, steps = step_agreement(measured, model_response(loop, point, segments), segments)
        log(f"model against the settling run: {steps[0]:.2f}% on the +40 ps step, {steps[1]:.2f}% on the -40 ps step")
    except FAILURES as error:
        log(f"loop bench failed: {error}")
        return 1
    locked = verdict.locked and pair_ok
    log(f"locked from the settling run ({verdict.locked}) and the transistor runs "
        f"(+20 ps count {results['lag']['count_ok']} sign {results['lag']['sign_ok']}, "
        f"-20 ps count {results['lead']['count_ok']} sign {results['lead']['sign_ok']})")
    log("static_phase_error_ps from the settling run; power_mw from the +20 ps transistor run; "
        "model_error_pct from the settling run's two reference steps against the event-driven model")
    print(f"locked = {int(locked)}")
    print(f"static_phase_error_ps = {verdict.static_phase_error * 1e12:.3f}")
    print(f"power_mw = {results['lag']['power'] * 1e3:.4f}")
    print(f"model_error_pct = {agreement:.2f}")
    print(f"band = {point.band}")
    print(f"kvco_ghz_per_v = {point.kvco / 1e9:.4f}")
    print(f"lock_point_cpu_s = {point_cpu:.1f}")
    print(f"settling_cpu_s = {settling_cpu:.1f}")
    print(f"free_and_held_cpu_s = {free['cpu']:.1f}")
    print(f"transistor_lag_cpu_s = {results['lag']['cpu']:.1f}")
    print(f"transistor_lead_cpu_s = {results['lead']['cpu']:.1f}")
    log(f"loop bench CPU time {total_seconds():.0f} s, ngspice included")
    return 0


if __name__ == "__main__":
    sys.exit(main())
