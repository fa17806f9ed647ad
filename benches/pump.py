"""Detector, pump, bias and clamp bench: pump currents, trim, clamp voltages, reset pulse, loop sign and the
detector and pump's transfer about lock."""

import csv
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from jonspan import design, pump
from jonspan.measure import MeasurementError, crossings
from jonspan.spice import Session, SimulationError
from jonspan.cputime import total_seconds

CELLS = ["pfd", "charge_pump", "bias", "tune_clamp"]
WINDOW = [round(design.VTUNE_WINDOW[0] + 0.02 * step, 3) for step in range(9)]
CENTER = design.VMID
NOMINAL_CODE = design.RESET_TRIM
# the loop bench's step of fb against ref
ENABLE_OFFSET = 20e-12

# Transfer about lock: codes at both ends and the reset code, at the window's ends and middle
TRANSFER_CODES = (0, NOMINAL_CODE, 15)
TRANSFER_VCP = (design.VTUNE_WINDOW[0], design.VMID, design.VTUNE_WINDOW[1])
# The model bench's halving study of the same runs (its KPD_STEP) read the +-2 ps slope 8.6% low at 2 ps and
# 1.0% low at 1 ps against 0.5 ps at tt, so the transfer keeps 1 ps
TRANSFER_STEP = 1e-12
TRANSFER_SIDE_BY_SIDE = 3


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
    for (code, vcp), (sink, source) in sorted(currents.items()):
        progress.write(f"code {code} vcp {vcp:.3f} up {sink * 1e6:.3f} uA dn {source * 1e6:.3f} uA\n")

    figure("icp_ua", mean[NOMINAL_CODE] * 1e6)
    figure("icp_code0_ua", mean[0] * 1e6)
    figure("icp_code15_ua", mean[15] * 1e6)
    for side, name in ((0, "up"), (1, "dn")):
        by_code = {code: pump.window_variation({vcp: currents[(code, vcp)][side] for vcp in WINDOW}, CENTER)
                   for code in range(16)}
        figure(f"{name}_window_variation_pct", by_code[NOMINAL_CODE] * 100)
        figure(f"{name}_window_variation_worst_pct", max(by_code.values()) * 100)
        figure(f"{name}_window_variation_worst_code", max(by_code, key=by_code.get))
    figure("icp_mismatch_pct", pump.mismatch(up[NOMINAL_CODE], dn[NOMINAL_CODE]) * 100)
    figure("trim_step_max_pct", max(pump.largest_trim_step(up), pump.largest_trim_step(dn)) * 100)
    figure("trim_span", min(up[15] / up[0], dn[15] / dn[0]))
    figure("trim_ratio_error_max_pct", max(pump.trim_ratio_error(up, design.TRIM_RATIOS),
                                           pump.trim_ratio_error(dn, design.TRIM_RATIOS)) * 100)
    for code in range(16):
        progress.write(f"code {code:2d} drawn {design.TRIM_RATIOS[code]:.5f} measured up {up[code] / up[NOMINAL_CODE]:.5f} "
                       f"dn {dn[code] / dn[NOMINAL_CODE]:.5f}\n")

    # iref from a near-ideal source
    codes = sorted({0, NOMINAL_CODE, 15})
    ideal = pump.pump_currents(session, codes, WINDOW, name="pump_currents_high_ohms", iref_ohms=pump.IREF_HIGH_OHMS)
    changes = {}
    for code in codes:
        points = [(code, vcp) for vcp in WINDOW]
        changes[code] = pump.largest_change({point: currents[point] for point in points},
                                            {point: ideal[point] for point in points})
        progress.write(f"code {code:2d} Icp change from {pump.IREF_SOURCE_OHMS / 1e6:g} to "
                       f"{pump.IREF_HIGH_OHMS / 1e6:g} MOhm up to {changes[code] * 100:.3f} %\n")
    figure("iref_source_change_pct", max(changes.values()) * 100)
    figure("iref_source_change_code", max(changes, key=changes.get))
    figure("iref_source_min_mohm", pump.smallest_source_resistance(max(changes.values())) / 1e6)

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

    # dummy node at each ref edge after the enable, with fb on time, 20 ps late and 20 ps early as in the loop
    first, every = [], []
    for vcp in (design.VTUNE_WINDOW[0], design.VMID, design.VTUNE_WINDOW[1]):
        label = f"enable_{vcp * 1000:.0f}mv"
        detector = pump.detector_run(session, cycles=1, offset=ENABLE_OFFSET, vcp=vcp, step=2e-12, name=label)
        offsets = pump.dummy_offsets(detector)
        first.append(offsets[0])
        every.extend(offsets)
        progress.write(f"{label}: dummy less vcp at each ref edge " + " ".join(f"{value * 1e3:+.3f}" for value in offsets)
                       + " mV\n")
    figure("dummy_offset_first_mv", pump.largest_magnitude(first) * 1e3)
    figure("dummy_offset_max_mv", pump.largest_magnitude(every) * 1e3)

    # charge a cycle about the zero-charge offset, and its slopes over Icp
    conditions = [(code, vcp) for code in TRANSFER_CODES for vcp in TRANSFER_VCP]
    with ThreadPoolExecutor(TRANSFER_SIDE_BY_SIDE) as pool:
        jobs = {(code, vcp): pool.submit(pump.transfer, session, code, vcp, TRANSFER_STEP,
                                         f"transfer_{code}_{vcp * 1000:.0f}mv")
                for code, vcp in conditions}
        transfers = {condition: job.result() for condition, job in jobs.items()}
    near, far = pump.TRANSFER_OFFSETS[0], pump.TRANSFER_OFFSETS[-1]
    ratios = {}
    with open(session.path("transfer.csv"), "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "vcp_v", "icp_a", "zero_offset_s", "offset_s", "charge_c"])
        for (code, vcp), result in transfers.items():
            icp = 0.5 * sum(currents[(code, vcp)])
            for offset, charge in zip(result["offsets"], result["charges"]):
                writer.writerow([code, vcp, f"{icp:.6e}", f"{result['zero']:.6e}", f"{offset:.3e}", f"{charge:.6e}"])
            ratios[(code, vcp)] = [pump.transfer_slope(result["offsets"], result["charges"], offset) / icp
                                   for offset in (near, far)]
            progress.write(f"transfer code {code} vcp {vcp:.3f}: zero at {result['zero'] * 1e12:+.2f} ps, slope over Icp "
                           f"{ratios[(code, vcp)][0]:.4f} at +-{near * 1e12:g} ps, {ratios[(code, vcp)][1]:.4f} "
                           f"at +-{far * 1e12:g} ps\n")
    for index, span in enumerate((near, far)):
        worst = max(ratios, key=lambda condition: abs(ratios[condition][index] - 1))
        figure(f"kpd_over_icp_{span * 1e12:g}ps_worst", ratios[worst][index])
        figure(f"kpd_over_icp_{span * 1e12:g}ps_worst_code", worst[0])
        figure(f"kpd_over_icp_{span * 1e12:g}ps_worst_vcp", worst[1])
    figure("kpd_over_icp_2ps", ratios[(NOMINAL_CODE, CENTER)][0])
    figure("zero_charge_offset_ps", transfers[(NOMINAL_CODE, CENTER)]["zero"] * 1e12)

    supply = pump.pump_supply_current(session)
    figure("pump_supply_ua", supply * 1e6)
    time_axis, current = waves["supply"]
    average = -pump.average_over(time_axis, current, bounds[1] - period, bounds[1])
    figure("detector_pump_bias_power_uw", average * run["vdd"] * 1e6)
    clamp_power = pump.clamp_supply_current(session) * run["vdd"]
    figure("clamp_power_uw", clamp_power * 1e6)
    figure("pump_block_power_uw", (average * run["vdd"] + clamp_power) * 1e6)

    progress.write(f"cpu {total_seconds():.1f} s, ngspice included\n")
    progress.close()


if __name__ == "__main__":
    try:
        main()
    except (SimulationError, MeasurementError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
