"""The whole transistor IP at N = 16 (4.0 GHz), locking from fb 40 ps late: the longer sweep beside the loop
bench's two runs, run by make, outside the sign-off."""

import argparse
import math
import sys

import numpy as np

from benches.loop import (CELLS, EDGE, FAILURES, N, PHASE_STEP, POWER_CYCLES, POWER_UP, RESET_TRIM, SETTLED_FRACTION,
                          bias_hold_lines, bias_operating_point, core_instance, header_hold_lines, cycles_to_lock, errors_by_cycle, log,
                          loop_cycles, mean_power, model_error_pct, phase_loop, preset_lines, reference_clock,
                          write_phase_errors)
from jonspan import lock, lockpoint, model, pump
from jonspan.cputime import cpu_seconds, total_seconds
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import Session, SimulationError, read_table

# Halving at tt, ss and ff: 3 ps moved the static phase error by 0.65 ps at ff and the model error by 1.2
# to 1.3 points at tt and ff against 1.5 ps, and 4 ps stopped at ff on a time step too small as the ring
# started, while 2 ps stayed within 0.1 ps and 0.3 points of 1 ps at every corner.
MAX_STEP = 2e-12

# Free runs
# The supply ramp couples into vtune through the header's gate, and the filter settles that kick over about
# 20 ns (tt), so the free-running period is read in the seventh cycle and ref is aligned after it.
FREE_CYCLES = 7
FIRST_REF = 2e-9
FREE_TOLERANCE = 1e-4
FREE_ATTEMPTS = 4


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
    name = "whole_loop_calibrated" if calibrated else "whole_loop"
    return name if math.isclose(step, MAX_STEP) else f"{name}_{step * 1e12:g}ps"


def whole_loop(session, step, calibrated):
    start = cpu_seconds()
    point = lockpoint.measure(session, codes=(RESET_TRIM,))
    trim = point.trim if calibrated else RESET_TRIM
    loop = phase_loop(session, point, trim)
    cycles = loop_cycles(loop, point)
    found = bias_operating_point(session, point, trim)
    preset = (preset_lines(found, "xcore.") + "\n" + bias_hold_lines(found, "xcore.") + "\n"
              + header_hold_lines(session, point, found))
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
    parser = argparse.ArgumentParser(prog="python3 -m benches.whole_loop")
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
