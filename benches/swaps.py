"""Settling runs at one corner with the transistor blocks swapped in one at a time."""

import sys

from benches.loop import CELLS, lock_point, log, settling_run, transistor_checks, transistor_run
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError

STEPS = (
    ("behavioural", {"pfd", "charge_pump", "bias", "tune_clamp"}),
    ("pfd", {"charge_pump", "bias", "tune_clamp"}),
    ("pfd_pump_bias", {"tune_clamp"}),
    ("pfd_pump_bias_clamp", set()),
)


def main():
    session = Session("swaps", CELLS)
    try:
        point = lock_point(session)
    except (SimulationError, MeasurementError) as error:
        log(f"swaps: lock point failed: {error}")
        return 1
    failed = 0
    for name, behavioural in STEPS:
        try:
            verdict, cpu, _ = settling_run(session, point, behavioural=behavioural, name=f"swap_{name}")
        except (SimulationError, MeasurementError) as error:
            log(f"swap {name}: {error}")
            failed += 1
            continue
        print(f"{name}_locked = {int(verdict.locked)}")
        print(f"{name}_static_phase_error_ps = {verdict.static_phase_error * 1e12:.3f}")
    try:
        run = transistor_run(session, point)
        count_ok, sign_ok, power = transistor_checks(session, point, run)
        print(f"transistor_count_ok = {int(count_ok)}")
        print(f"transistor_sign_ok = {int(sign_ok)}")
    except (SimulationError, MeasurementError) as error:
        log(f"swap transistor run: {error}")
        failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
