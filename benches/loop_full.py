"""Whole transistor loop at one corner from the settling run's start: preset codes, vtune and a 40 ps phase error."""

import sys

import numpy as np

from benches.loop import (CELLS, FAILURES, N, PHASE_STEP, SETTLED_FRACTION, TRANSISTOR_STEP, bias_preset,
                          errors_by_cycle, free_run, log, mean_power, phase_loop, settling_plan, transistor_run)
from jonspan import lock, lockpoint, model
from jonspan.cputime import cpu_seconds
from jonspan.measure import crossings
from jonspan.spice import Session


def cycles_to_lock(errors, tolerance):
    """Reference cycles until the phase error stays within tolerance of its last value, or None."""
    try:
        return model.settling_cycles(errors, tolerance)
    except model.ModelError:
        return None


def main():
    session = Session("loop_full", CELLS)
    start = cpu_seconds()
    try:
        point = lockpoint.measure(session)
        cycles = settling_plan(phase_loop(session, point), point)[0][0]
        preset = bias_preset(session, point)
        free = free_run(session, point, point.vlock, TRANSISTOR_STEP, preset=preset)
        run = transistor_run(session, point, free, offset=PHASE_STEP, cycles=cycles, name="full", preset=preset)
        vdd = session.corner.vdd
        period = 1 / point.fref
        ref_edges = crossings(run["time"], run["ref"], vdd / 2, "rise")
        fb_edges = crossings(run["time"], run["fb"], vdd / 2, "rise")
        ring_edges = crossings(run["time"], run["ph0"], float(np.median(run["ph0"])), "rise")
        counts = lock.ring_cycles_per_fb(ring_edges, fb_edges[fb_edges > run["en_time"]])
        verdict = lock.settling_verdict(ref_edges, fb_edges, float(run["vtune"][-1]), point.clamp[::2], period)
        errors = errors_by_cycle(ref_edges, fb_edges, ref_edges, period)
        power = mean_power(run["time"], run["supply"], vdd, run["time"][-1] - 4 * period, run["time"][-1])
    except FAILURES as error:
        log(f"whole loop failed: {error}; {cpu_seconds() - start:.0f} s CPU")
        return 1

    for reason in verdict.reasons:
        log(f"whole loop: {reason}")
    settled = cycles_to_lock(errors, SETTLED_FRACTION * PHASE_STEP)
    count_ok = bool(counts.size > 0 and np.all(counts == N))
    log(f"whole loop at {session.corner.name}: band {point.band}, {cycles} reference cycles, ring cycles per fb "
        f"{sorted(set(int(c) for c in counts))}, first phase error {errors[0] * 1e12:.2f} ps, "
        f"vtune {verdict.vtune:.4f} V at the end")
    print(f"locked = {int(verdict.locked and count_ok)}")
    print(f"static_phase_error_ps = {verdict.static_phase_error * 1e12:.3f}")
    print(f"phase_spread_ps = {verdict.phase_spread * 1e12:.3f}")
    print(f"cycles_to_lock = {settled if settled is not None else -1}")
    print(f"reference_cycles = {cycles}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"full_run_cpu_s = {run['cpu']:.0f}")
    print(f"cpu_s = {cpu_seconds() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
