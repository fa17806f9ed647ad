"""Loop bench: the whole transistor IP at N = 16 (4.0 GHz), locking from fb 40 ps late."""

import argparse
import math
import re
import sys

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

# Whole loop
PHASE_STEP = 40e-12
# Halving at tt, ss and ff: 3 ps moved the static phase error by 0.65 ps at ff and the model error by 1.2
# to 1.3 points at tt and ff against 1.5 ps, and 4 ps stopped at ff on a time step too small as the ring
# started, while 2 ps stayed within 0.1 ps and 0.3 points of 1 ps at every corner.
MAX_STEP = 2e-12
SETTLED_FRACTION = 0.02
# The run lasts the model's settling count times this, then the lock window. The model's count was at or
# above the whole loop's at tt, ss and ff (38, 48 and 30 cycles against 34, 26 and 28 at 2 ps), so the
# margin is for a loop that settles slower than its model, as with doubled wire loads or another trim.
SETTLING_MARGIN = 1.1
POWER_CYCLES = 4

# Free runs
# The supply ramp couples into vtune through the header's gate, and the filter settles that kick over about
# 20 ns (tt), so the free-running period is read in the seventh cycle and ref is aligned after it.
FREE_CYCLES = 7
FIRST_REF = 2e-9
FREE_TOLERANCE = 1e-4
FREE_ATTEMPTS = 4

FAILURES = (SimulationError, MeasurementError, CalibrationError, model.ModelError, lockpoint.LockPointError)


def log(message):
    print(message, file=sys.stderr, flush=True)


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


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


def model_settling(loop, point):
    """Reference cycles until the model's phase error stays within 2% of the 40 ps step of its end."""
    probe = model.phase_step(loop, point.vlock, PHASE_STEP, 400)
    return model.settling_cycles(probe, SETTLED_FRACTION * PHASE_STEP)


def loop_cycles(loop, point):
    settled = model_settling(loop, point)
    cycles = math.ceil(SETTLING_MARGIN * settled) + lock.WINDOW_CYCLES
    log(f"the model settles to {SETTLED_FRACTION * PHASE_STEP * 1e12:.1f} ps in {settled} cycles, "
        f"so the loop runs {cycles} reference cycles")
    return cycles


# Whole transistor IP

def tied_codes(codes):
    """Static codes tied to the rails through 1 kOhm, so that they follow the supply's ramp."""
    return "\n".join(f"R_{net} {'vdd' if level else 0} {net} 1k" for net, level in codes.items())


def core_instance(point, en_line, trim):
    lanes = " ".join(f"lane{l}_ph{p}" for l in range(4) for p in range(8))
    codes = {**bits("band", point.band, 4), **bits("trim", trim, 4), **bits("n", N, 5), "clamp0": 0, "clamp1": 0}
    loads = "\n".join(f"C_{name} {name} 0 {{lane_load}}" for name in lanes.split())
    band = " ".join(f"band{k}" for k in range(4))
    trims = " ".join(f"trim{k}" for k in range(4))
    ndiv = " ".join(f"n{k}" for k in range(5))
    return f"""
.include {ROOT / 'circuits/jonspan_core.sp'}
.include {ROOT / pump.CLOCK_DRIVER}
V_vdd vdd 0 pwl(0 0 {POWER_UP:.3e} {{vdd}})
{tied_codes(codes)}
{en_line}
R_en en_source en 1k
Xcore ref iref vref en {band} {trims} {ndiv} clamp0 clamp1 {lanes} fb div8 vdd 0 jonspan_core
{loads}
C_fb fb 0 {{wire_cap*wire_scale}}
C_div8 div8 0 {{wire_cap*wire_scale}}
"""


BIAS_PRESET = re.compile(r"^\s*((?:iref|ibias|vlo|vmid|vhi)|(?:xpump|xbias|xclamp)\.[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def bias_preset(session, point, trim=RESET_TRIM):
    """.ic lines that start the pump's, bias's and clamp's nodes at their operating point with the detector idle.

    The pump's long stacks load iref and the p mirror's gate with picofarads, which iref charges over tens of
    nanoseconds after a supply ramp, so a run from rest would enable the detector before the pump's currents
    and its dummy node had settled.
    """
    vdd = session.corner.vdd
    trims = [f"V_trim{bit} trim{bit} 0 {vdd if (trim >> bit) & 1 else 0}" for bit in range(4)]
    body = "\n".join([pump.reference_sources(), "V_vdd vdd 0 {vdd}", "Xbias iref vref ibias vlo vmid vhi vdd 0 bias",
                      "Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump",
                      "Xclamp clamp0 clamp1 vlo vmid vhi vcp vdd 0 tune_clamp",
                      "V_up up 0 0", f"V_upb upb 0 {vdd}", "V_dn dn 0 0", f"V_dnb dnb 0 {vdd}", *trims,
                      "V_clamp0 clamp0 0 0", "V_clamp1 clamp1 0 0", f"V_vcp vcp 0 {point.vlock:.6f}",
                      ".control", "option gminsteps=0", "op", "print all", ".endc"])
    log = session.run("bias_preset", body)
    found = BIAS_PRESET.findall(log)
    if not any(name == "xpump.pgate" for name, _ in found):
        raise SimulationError("bias_preset: the operating point holds no pump node")
    terms = [f"v({name if name == 'iref' else 'xcore.' + name})={float(value):.6f}" for name, value in found]
    return "\n".join(".ic " + " ".join(terms[k:k + 8]) for k in range(0, len(terms), 8))


def transistor_deck(point, vtune0, stop, name, step, ref_rises, en_time=None, preset="", trim=RESET_TRIM):
    """The whole IP from a supply ramp with every node at 0 V but the filter's, which start at vtune0, and the
    preset's. The dividers' dynamic nodes have no DC operating point, so the run starts from uic. Without
    en_time the detector is held in reset for the whole run."""
    period = 1 / point.fref
    if en_time is None:
        en_line = "V_en en_source 0 0"
    else:
        en_line = f"V_en en_source 0 pwl(0 0 {en_time:.6e} 0 {en_time + EDGE:.6e} {{vdd}})"
    return f"""
{core_instance(point, en_line, trim)}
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


def free_run(session, point, vtune0, step, name="free", preset="", trim=RESET_TRIM, nice=0):
    """Preset vtune, iterated on the free-running fb period with the detector held in reset, to 1e-4.
    The reference runs too, so that its driver's delay is known when ref is aligned to fb."""
    period = 1 / point.fref
    vdd = session.corner.vdd
    rises = FIRST_REF + period * np.arange(FREE_CYCLES)
    cpu = 0.0
    for attempt in range(FREE_ATTEMPTS):
        stop = (FREE_CYCLES + 0.5) * period
        run_name = f"{name}{attempt}"
        session.run(run_name, transistor_deck(point, vtune0, stop, run_name, step, rises, preset=preset, trim=trim),
                    stop_time=stop, nice=nice)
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


def transistor_run(session, point, free, offset, cycles, step=MAX_STEP, name="transistor", enable=True,
                   preset="", trim=RESET_TRIM, nice=0):
    """Whole transistor IP from the free run's start, the detector enabled with ref offset ahead of fb's
    second-to-last free-run edge at the detector's input, for cycles reference periods. Without enable the
    detector stays in reset."""
    period = 1 / point.fref
    # the first fb edges come from the counter's start-up, so ref is aligned to a later one
    ref_first = free["fb_edges"][-2] - offset - free["ref_delay"]
    if ref_first - 0.5 * period < 2 * POWER_UP:
        raise SimulationError(f"the fb edge at {free['fb_edges'][-2] * 1e9:.2f} ns is too early to align ref to")
    en_time = ref_first - 0.5 * period
    stop = ref_first + cycles * period
    rises = ref_first + period * np.arange(cycles)
    session.run(name, transistor_deck(point, free["vtune"], stop, name, step, rises, en_time if enable else None,
                                      preset, trim), stop_time=stop, nice=nice)
    return dict(read_run(session, name), en_time=en_time, stop=stop, cpu=session.cpu[name], offset=offset)


# Measurements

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


def model_error_pct(measured, predicted, window=lock.WINDOW_CYCLES):
    """Largest difference between the run's and the model's phase errors by cycle, each less its mean over
    the last window cycles, over the run's peak deviation from its own mean (%)."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.ndim != 1 or measured.shape != predicted.shape:
        raise model.ModelError("the run and the model differ in length")
    if measured.size < window + 2:
        raise model.ModelError(f"a step response needs more than {window + 1} cycles")
    return model.step_error_pct(measured, predicted, float(np.mean(measured[-window:])),
                                float(np.mean(predicted[-window:])))


def cycles_to_lock(errors, tolerance):
    """Reference cycles until the phase error stays within tolerance of its last value, or None."""
    try:
        return model.settling_cycles(errors, tolerance)
    except model.ModelError:
        return None


def loop_figures(run, point, vdd, cycles):
    """Lock verdict, phase errors by cycle and power of the whole loop's run."""
    period = 1 / point.fref
    time = run["time"]
    ref_edges = crossings(time, run["ref"], vdd / 2, "rise")
    fb_edges = crossings(time, run["fb"], vdd / 2, "rise")
    if ref_edges.size != cycles:
        raise MeasurementError(f"the run holds {ref_edges.size} ref edges, not {cycles}")
    ring_edges = crossings(time, run["ph0"], float(np.median(run["ph0"])), "rise")
    counts = lock.ring_cycles_per_fb(ring_edges, fb_edges[fb_edges > run["en_time"]])
    verdict = lock.settling_verdict(ref_edges, fb_edges, float(run["vtune"][-1]), point.clamp[::2], period)
    errors = errors_by_cycle(ref_edges, fb_edges, ref_edges, period)
    power = mean_power(time, run["supply"], vdd, time[-1] - POWER_CYCLES * period, time[-1])
    return dict(verdict=verdict, counts=counts, counts_ok=lock.every_count(counts, N), ref_edges=ref_edges,
                errors=errors, power=power)


# Whole loop

def bench_name(step, calibrated):
    """Session name, so that runs at other steps or at the calibrated trim keep folders of their own."""
    name = "loop_calibrated" if calibrated else "loop"
    return name if math.isclose(step, MAX_STEP) else f"{name}_{step * 1e12:g}ps"


def write_phase_errors(path, ref_edges, measured, predicted):
    with open(path, "w") as handle:
        handle.write("cycle,ref_edge_s,run_ps,model_ps\n")
        for cycle, (edge, run_error, model_error) in enumerate(zip(ref_edges, measured, predicted)):
            handle.write(f"{cycle},{edge:.9e},{run_error * 1e12:.4f},{model_error * 1e12:.4f}\n")


def whole_loop(session, step, calibrated):
    start = cpu_seconds()
    point = lockpoint.measure(session, codes=(RESET_TRIM,))
    trim = point.trim if calibrated else RESET_TRIM
    loop = phase_loop(session, point, trim)
    cycles = loop_cycles(loop, point)
    preset = bias_preset(session, point, trim)
    cpu = {"lock_point": cpu_seconds() - start}
    log(f"lock point: band {point.band}, calibration picks trim {point.trim}, the run holds trim {trim}, "
        f"{cpu['lock_point']:.0f} s CPU")

    free = free_run(session, point, point.vlock, step, preset=preset, trim=trim)
    cpu["free_runs"] = free["cpu"]
    log(f"free runs: {free['cpu']:.0f} s CPU, ref driver delay {free['ref_delay'] * 1e12:.1f} ps")

    run = transistor_run(session, point, free, PHASE_STEP, cycles, step, name="loop", preset=preset, trim=trim)
    cpu["loop_run"] = run["cpu"]
    figures = loop_figures(run, point, session.corner.vdd, cycles)
    predicted = model.phase_step(loop, point.vlock, PHASE_STEP, cycles)
    figures["model_error"] = model_error_pct(figures["errors"], predicted)
    write_phase_errors(session.path("phase_errors.csv"), figures["ref_edges"], figures["errors"], predicted)
    return point, trim, cycles, figures, cpu


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop")
    parser.add_argument("--max-step", type=float, default=MAX_STEP * 1e12, metavar="PS",
                        help="maximum time step in ps (default %(default)g)")
    parser.add_argument("--calibrated-trim", action="store_true",
                        help="run at the trim that calibration picks instead of the reset code")
    args = parser.parse_args(argv)
    if not args.max_step > 0:
        parser.error("the maximum step must be positive")
    step = args.max_step * 1e-12

    session = Session(bench_name(step, args.calibrated_trim), CELLS)
    corner = session.corner
    log(f"whole transistor loop at {corner.name}, wire_scale {corner['wire_scale']:g}, "
        f"{'calibrated' if args.calibrated_trim else 'reset'} trim, {args.max_step:g} ps maximum step")
    try:
        point, trim, cycles, figures, cpu = whole_loop(session, step, args.calibrated_trim)
    except FAILURES as error:
        log(f"loop bench failed: {error}; {total_seconds():.0f} s CPU")
        return 1

    verdict = figures["verdict"]
    for reason in verdict.reasons:
        log(f"whole loop: {reason}")
    counts = figures["counts"]
    settled = cycles_to_lock(figures["errors"], SETTLED_FRACTION * PHASE_STEP)
    log(f"whole loop: ring cycles per fb {sorted(set(int(c) for c in counts))} over {counts.size} fb periods, "
        f"first phase error {figures['errors'][0] * 1e12:.2f} ps, fb period {verdict.fb_period * 1e9:.5f} ns, "
        f"spread {verdict.phase_spread * 1e12:.2f} ps, vtune {verdict.vtune:.4f} V at the end")
    log("every figure is from the whole loop run (transistors); model_error_pct compares it with the event model")
    print(f"locked = {int(verdict.locked and figures['counts_ok'])}")
    print(f"static_phase_error_ps = {verdict.static_phase_error * 1e12:.3f}")
    print(f"power_mw = {figures['power'] * 1e3:.4f}")
    print(f"model_error_pct = {figures['model_error']:.2f}")
    print(f"phase_spread_ps = {verdict.phase_spread * 1e12:.3f}")
    print(f"band = {point.band}")
    print(f"trim = {trim}")
    print(f"max_step_ps = {args.max_step:g}")
    print(f"reference_cycles = {cycles}")
    print(f"cycles_to_lock = {settled if settled is not None else -1}")
    print(f"lock_point_cpu_s = {cpu['lock_point']:.1f}")
    print(f"free_runs_cpu_s = {cpu['free_runs']:.1f}")
    print(f"loop_run_cpu_s = {cpu['loop_run']:.1f}")
    print(f"cpu_s = {total_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
