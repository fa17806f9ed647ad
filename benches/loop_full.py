"""Whole transistor loop at one corner from the settling run's start: preset codes, vtune and a 40 ps phase error."""

import sys

from benches.loop import (CELLS, PHASE_STEP, SETTLING_CYCLES, cpu_seconds, lock_point, log, transistor_checks,
                          transistor_run)
from jonspan import lock
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import Session, SimulationError


def main():
    session = Session("loop_full", CELLS)
    start = cpu_seconds()
    try:
        point = lock_point(session)
        run = transistor_run(session, point, offset=PHASE_STEP, cycles=SETTLING_CYCLES, name="full")
        count_ok, sign_ok, power = transistor_checks(session, point, run)
        vdd = session.corner.vdd
        period = 1 / session.corner["fref"]
        verdict = lock.settling_verdict(crossings(run["time"], run["ref"], vdd / 2, "rise"),
                                        crossings(run["time"], run["fb"], vdd / 2, "rise"),
                                        float(run["vtune"][-1]), point["clamp"][::2], period)
    except (SimulationError, MeasurementError) as error:
        log(f"whole loop failed: {error}; {cpu_seconds() - start:.0f} s CPU")
        return 1
    for reason in verdict.reasons:
        log(f"whole loop: {reason}")
    print(f"locked = {int(verdict.locked and count_ok)}")
    print(f"static_phase_error_ps = {verdict.static_phase_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"cpu_s = {cpu_seconds() - start:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
