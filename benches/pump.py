"""Detector, pump, bias and clamp bench: pump currents, trim, clamp voltages, reset pulse and loop sign."""

import resource
import sys

import numpy as np

from jonspan import pump
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import Session, SimulationError

CELLS = ["pfd", "charge_pump", "bias", "tune_clamp"]
WINDOW = [round(0.15 + 0.02 * step, 3) for step in range(11)]
CENTER = 0.25
NOMINAL_CODE = 8


def figure(name, value):
    print(f"{name} = {value:.6g}")


def main():
    session = Session("pump", CELLS)
    log = session.path("figures.log")
    progress = open(log, "w")

    # pump currents
    currents = pump.pump_currents(session, range(16), WINDOW)
    up = {code: currents[(code, CENTER)][0] for code in range(16)}
    dn = {code: currents[(code, CENTER)][1] for code in range(16)}
    mean = {code: 0.5 * (up[code] + dn[code]) for code in range(16)}
    variation = max(
        pump.window_variation({vcp: currents[(NOMINAL_CODE, vcp)][side] for vcp in WINDOW}, CENTER)
        for side in (0, 1))
    for (code, vcp), (sink, source) in sorted(currents.items()):
        progress.write(f"code {code} vcp {vcp:.3f} up {sink * 1e6:.3f} uA dn {source * 1e6:.3f} uA\n")

    figure("icp_ua", mean[NOMINAL_CODE] * 1e6)
    figure("icp_code0_ua", mean[0] * 1e6)
    figure("icp_code15_ua", mean[15] * 1e6)
    figure("icp_window_variation_pct", variation * 100)
    figure("icp_mismatch_pct", pump.mismatch(up[NOMINAL_CODE], dn[NOMINAL_CODE]) * 100)
    figure("trim_step_max_pct", max(pump.largest_trim_step(up), pump.largest_trim_step(dn)) * 100)

    # clamp voltages
    clamp = pump.clamp_voltages(session)
    figure("vlo_v", clamp["vlo"])
    figure("vmid_v", clamp["vmid"])
    figure("vhi_v", clamp["vhi"])
    figure("clamp_open_leak_na", clamp["leak"] * 1e9)

    # detector pulses, loop sign and supply
    run = pump.detector_run(session)
    waves, bounds, period = run["waves"], run["bounds"], run["period"]
    level = run["vdd"] / 2
    widths = []
    for name in ("up", "dn"):
        time_axis, value = waves[name]
        pulses = pump.pulse_widths(time_axis, value, level)
        rises = crossings(time_axis, value, level, "rise")
        coincident = pulses[(rises > bounds[0] - 0.25 * period) & (rises < bounds[1] - 0.25 * period)]
        if not coincident.size:
            raise MeasurementError(f"no {name} pulse in the coincident cycles")
        widths.append(float(np.mean(coincident)))
    figure("pfd_reset_pulse_ps", np.mean(widths) * 1e12)

    samples = [pump.value_at(*waves["vcp"], bound - 0.5e-9) for bound in bounds]
    changes = (samples[2] - samples[1], samples[3] - samples[2])
    cycles = (bounds[2] - bounds[1]) / period
    expected = mean[NOMINAL_CODE] * run["offset"] * cycles / (pump.FILTER_LOAD_FARADS * session.corner["cap_scale"])
    progress.write(f"vcp change ref leading {changes[0] * 1e3:.3f} mV, fb leading {changes[1] * 1e3:.3f} mV, "
                   f"expected {expected * 1e3:.3f} mV\n")
    figure("pump_sign_ok", pump.sign_check(changes, expected))

    supply = pump.pump_supply_current(session)
    figure("pump_supply_ua", supply * 1e6)
    time_axis, current = waves["supply"]
    average = -pump.average_over(time_axis, current, bounds[1] - period, bounds[1])
    figure("detector_pump_bias_power_uw", average * run["vdd"] * 1e6)

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    progress.write(f"cpu {sum(use.ru_utime + use.ru_stime for use in usage):.1f} s, ngspice included\n")
    progress.close()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
