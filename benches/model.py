"""Model bench: block measurements at the corner, the logic's calibration on their counts, and the loop after trim."""

import itertools
import math
import numbers
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from jonspan import calibration, design, jitter, lockpoint, model, pump, pushing, ring, sizing, supply
from jonspan.calibration import bracket_counts
from jonspan.cputime import cpu_seconds, run_seconds, total_seconds
from jonspan.filter import crossover
from jonspan.measure import MeasurementError
from jonspan.spice import LIMITS, Session, SimulationError

CELLS = ["charge_pump", "bias", "tune_clamp", "ring_vco", "lane_buffer", "loop_filter", "pfd", "spacing_monitor"]
DIVIDERS = range(10, 17)
CODES = range(16)
START_PHASES = (0.0, 0.5)

# The logic sets locked on a 128-cycle count within 1% once the loop is closed
LOCK_WINDOW = 128

# Block runs at a time. The sign-off reruns this bench at three corners for a planted pump fault after its
# main run, when the machine's other cores are idle; in the main run the cores are shared among the benches
# whatever this is.
SIDE_BY_SIDE = 4

# Filter capacitors taken as thin-oxide MOS capacitors: the kit has no capacitor device, so the area
# uses a gate capacitance of about 10 fF/um2 at 0.7 V.
CAPACITOR_DENSITY = 10e-15

JITTER_FIGURE = "model.jitter_rms_ps"

# Detector and pump's gain in lock
KPD_OFFSET = 2e-12
# Steps by halving at tt at the 4.0 GHz lock point, band 4 and trim 3 at 0.3094 V (pump.transfer's runs at
# 8d62b87, transistors). With the search and the read at one step, Kpd read 39.85, 40.13 and 40.41 uA at 2, 1
# and 0.5 ps (0.72%, then 0.71%), and a read at 0.25 ps about the 0.5 ps zero gave 40.47 uA (0.13%), so 1 ps
# reads 0.8% low. The zero-charge search only places the two offsets. Its zero moved 0.019 ps from 1 to 2 ps,
# and the 1 ps charges about the 2 ps zero gave Kpd 40.07 uA, within 0.2%, with the search at 58 s of CPU
# against 105 s. The read takes 95 s at 1 ps and 178 s at 0.5 ps.
KPD_STEP = 1e-12
KPD_SEARCH_STEP = 2e-12

# Supply tones for the deterministic jitter, 1 mV each, and the step of the supply's rows
SUPPLY_TONES = {"1mhz": 1e6, "10mhz": 10e6, "100mhz": 100e6, "1ghz": 1e9}
SUPPLY_AMPLITUDE = 1e-3
SUPPLY_STEP = 10e-3
SUPPLY_STEP_EDGE = 1e-9
SUPPLY_COLUMNS = ("corner", "kind", "tone_hz", "amplitude_v", "output_hz", "pushing_hz_per_v", "kpd_a", "kvco_hz_per_v", "n",
                  "fref_hz", "band", "trim", "vlock_v", "c1_f", "c2_f", "r2_ohm", "c3_f", "r3_ohm", "dj_closed_pp_s",
                  "dj_open_pp_s", "delay_s_per_v")

# Groups of runs for the CPU report, by the start of a run's name; the first group that matches takes the run
RUN_GROUPS = (
    ("pump currents", ("pump_currents",)),
    ("pump seeds", ("pump_seed",)),
    ("clamp voltages", ("clamp_voltages",)),
    ("ring probes", ("probe",)),
    ("ring bands", ("band",)),
    ("jitter estimate", ("jitter_", "header_cap_lock")),
    ("header capacitance", ("header_cap",)),
    ("detector gain", ("kpd",)),
    ("supply pushing", ("supply_step",)),
)

FAILURES = (SimulationError, MeasurementError, ring.RingError, calibration.CalibrationError, model.ModelError,
            lockpoint.LockPointError, ValueError)


def log(message):
    print(message, file=sys.stderr, flush=True)


def roundings(n, curves, fref, clamp):
    """Rounding functions for calibrate: floor or ceiling of every search count, and every choice of floor or
    ceiling for each of the two counts of the band that the floors bracket."""
    base = calibration.calibrate(curves, n, fref, clamp)
    final = [index for index, entry in enumerate(base.counts) if entry[0] == "bracket" and entry[1] == base.band]
    first_bracket = next((index for index, entry in enumerate(base.counts) if entry[0] == "bracket"), len(base.counts))
    variants = []
    for search_up in (False, True):
        for choice in itertools.product((False, True), repeat=len(final[-2:])):
            up = {index for index, flag in zip(final[-2:], choice) if flag}

            def rounding(index, exact, up=up, search_up=search_up):
                if index in up or (search_up and index < first_bracket):
                    return math.ceil(exact)
                return math.floor(exact)

            variants.append(rounding)
    return variants


def current_at(currents, code, vtune, side=None):
    """Pump current (A) at one code at vtune, interpolated over the measured points; side 0 is up, 1 is dn,
    None their mean."""
    points = sorted({vcp for (c, vcp) in currents if c == code})
    if len(points) < 2 or not points[0] - 0.03 <= vtune <= points[-1] + 0.03:
        raise MeasurementError(f"no pump currents around {vtune:.3f} V at code {code}")
    if side is None:
        values = [0.5 * sum(currents[(code, vcp)]) for vcp in points]
    else:
        values = [currents[(code, vcp)][side] for vcp in points]
    return float(np.interp(vtune, points, values))


def lock_points(curves, currents, clamp, fref):
    """Every lock point that calibration can reach over N and the count roundings, with the trim's terms."""
    product = design.target_product()
    logic_clamp = lockpoint.design_clamp()
    found = {}
    for n in DIVIDERS:
        for rounding in roundings(n, curves, fref, clamp):
            result = calibration.calibrate(curves, n, fref, clamp, rounding=rounding)
            if result.failed:
                raise calibration.CalibrationError(f"calibration fails for N = {n} ({n * fref / 1e9:.2f} GHz)")
            c_lo, c_hi = bracket_counts(result)
            key = (n, result.band, result.trim, c_lo, c_hi)
            if key in found:
                found[key]["cycles"] = max(found[key]["cycles"], result.cycles)
                continue
            vlock = curves.lock_voltage(result.band, n * fref)
            if vlock is None:
                raise calibration.CalibrationError(f"band {result.band} cannot reach {n * fref / 1e9:.2f} GHz")
            kvco = abs(curves.slope(result.band, vlock))
            exact_lo = 2 * calibration.exact_count(curves(result.band, clamp[0]), calibration.BRACKET_WINDOW, fref)
            exact_hi = 2 * calibration.exact_count(curves(result.band, clamp[2]), calibration.BRACKET_WINDOW, fref)
            estimate = lockpoint_estimate(c_lo, c_hi, n, fref, logic_clamp)
            measured_clamp = lockpoint_estimate(c_lo, c_hi, n, fref, clamp)
            quantisation = (c_lo - c_hi) / (exact_lo - exact_hi) - 1
            icp = current_at(currents, result.trim, vlock)
            icp_mid = current_at(currents, result.trim, clamp[1])
            reset_mid = current_at(currents, design.RESET_TRIM, clamp[1])
            found[key] = dict(
                n=n, band=result.band, trim=result.trim, vlock=vlock, kvco=kvco, cycles=result.cycles,
                icp=icp, up=current_at(currents, result.trim, vlock, 0), down=current_at(currents, result.trim, vlock, 1),
                error=icp * kvco / n / product - 1,
                terms=dict(
                    trim_step_half=design.TRIM_RATIOS[result.trim] * estimate * design.LOCK_N
                    / (n * calibration.reference_kvco()) - 1,
                    count_quantisation=quantisation,
                    curvature_residual=measured_clamp / (1 + quantisation) / kvco - 1,
                    clamp_span=(clamp[2] - clamp[0]) / (logic_clamp[2] - logic_clamp[0]) - 1,
                    icp_window=icp / icp_mid - 1,
                    icp_drawn_ratio=icp_mid / (design.TRIM_RATIOS[result.trim] * design.SIZED.icp) - 1),
                icp_parts=dict(
                    reset=reset_mid / design.SIZED.icp - 1,
                    law=icp_mid / (design.TRIM_RATIOS[result.trim] * reset_mid) - 1))
    return list(found.values())


def lockpoint_estimate(c_lo, c_hi, n, fref, clamp):
    return float(calibration.kvco_estimate(c_lo, c_hi, n, fref, clamp))


def composed_error(terms):
    """Loop gain error that the nominal terms give together. Counts, curvature and clamp span act through the
    logic's KVCO estimate, so they divide."""
    gain = (1 + terms["trim_step_half"]) * (1 + terms["icp_window"]) * (1 + terms["icp_drawn_ratio"])
    estimate = (1 + terms["count_quantisation"]) * (1 + terms["curvature_residual"]) * (1 + terms["clamp_span"])
    return gain / estimate - 1


def seed_errors(points, seeded, product):
    """Worst loop gain error of each lock point with the up and with the dn current of every seed."""
    for point in points:
        worst = {}
        for side, name in ((0, "seed_up"), (1, "seed_down")):
            nominal = point["up"] if side == 0 else point["down"]
            shifts, errors = [], []
            for currents in seeded.values():
                value = current_at(currents, point["trim"], point["vlock"], side)
                shifts.append(value / nominal - 1)
                errors.append(value * point["kvco"] / point["n"] / product - 1)
            worst[name] = max(shifts, key=abs)
            worst[name + "_error"] = max(errors, key=abs)
        point["terms"].update(seed_up=worst["seed_up"], seed_down=worst["seed_down"])
        point["worst_error"] = max((point["error"], worst["seed_up_error"], worst["seed_down_error"]), key=abs)


def gain_ratio(kpd_over_icp):
    """Kpd over Icp as a float, when it is a positive finite number."""
    value = kpd_over_icp
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not (math.isfinite(value) and value > 0):
        raise MeasurementError(f"Kpd over Icp is {value!r}, not a positive finite number")
    return float(value)


def gain_in_lock(transfer, icp, offset=KPD_OFFSET):
    """Kpd (A), the slope of the charge a cycle between -offset and +offset about the zero-charge offset, from
    a pump.transfer result, with the pump's DC current icp there and their ratio."""
    if not transfer or any(key not in transfer for key in ("zero", "offsets", "charges")):
        raise MeasurementError("no detector transfer to read Kpd from")
    kpd = pump.transfer_slope(transfer["offsets"], transfer["charges"], offset)
    if not kpd > 0:
        raise MeasurementError(f"Kpd {kpd * 1e6:.3f} uA is not positive")
    if isinstance(icp, bool) or not isinstance(icp, numbers.Real) or not (math.isfinite(icp) and icp > 0):
        raise MeasurementError(f"Icp {icp!r} at the Kpd point is not a positive current")
    return dict(kpd=kpd, icp=float(icp), kpd_over_icp=gain_ratio(kpd / icp), zero=float(transfer["zero"]))


def detector_gain(session, found, currents):
    """Kpd at a lock point's vtune and trim, against the pump's DC current there: pump.transfer at +-KPD_OFFSET,
    with the zero-charge search at the coarser step since it only places the two offsets."""
    code, vcp = found.trim, float(found.vlock)
    measured = pump.transfer(session, code, vcp, KPD_STEP, "kpd", offsets=(KPD_OFFSET,), search_step=KPD_SEARCH_STEP)
    return gain_in_lock(measured, current_at(currents, code, vcp))


def loop_bandwidths(loops, parts, fref, kpd_over_icp):
    """Crossover (Hz) and phase margin (degrees) with the up and with the dn current of every lock point, each
    taken to the gain in lock by kpd_over_icp."""
    ratio = gain_ratio(kpd_over_icp)
    bandwidths, margins = [], []
    for point in loops:
        for icp in (point["up"], point["down"]):
            fc, margin = crossover(parts, icp * ratio, point["kvco"], point["n"], delay=0.5 / fref)
            bandwidths.append(fc)
            margins.append(margin)
    return bandwidths, margins


def lock_time(point, parts, curves, clamp, fref, kpd_over_icp):
    """Reference cycles from reset to a 128-cycle count within 1% after the clamp's release at vmid, with the
    pump's pulses taken to the gain in lock by kpd_over_icp."""
    vmid = clamp[1]
    vlock = point["vlock"]
    f_mid, f_lock = curves(point["band"], vmid), curves(point["band"], vlock)
    # the ring is taken as the chord from vmid to the lock point, which is exact at both ends
    slope = (f_lock - f_mid) / (vlock - vmid) if abs(vlock - vmid) > 1e-4 else curves.slope(point["band"], vlock)
    loop = model.PhaseLoop(parts, point["up"], point["down"], slope, f_mid, vmid, point["n"], fref,
                           kpd_over_icp=gain_ratio(kpd_over_icp))
    acquisition = max(model.acquisition_cycles(loop, vmid, phase=phase, window=LOCK_WINDOW)
                      for phase in START_PHASES)
    return point["cycles"] + acquisition, acquisition


def figure_corners(figure, limits=LIMITS):
    """Corners at which some row of the limits file judges figure; a row without corners holds at every one."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    every = [corner["name"] for corner in table.get("corner", [])]
    found = set()
    for row in table.get("spec", []):
        if row.get("figure") == figure:
            found.update(row.get("corners", every))
    return found


def cpu_by_group(cpu, groups=RUN_GROUPS):
    """CPU seconds of each run by group, {group: {run: seconds}}; a run of no group is a group of its own."""
    found = {}
    for run, seconds in cpu.items():
        if isinstance(seconds, bool) or not isinstance(seconds, numbers.Real) or not 0 <= seconds < math.inf:
            raise ValueError(f"run {run} has a CPU time of {seconds!r}")
        group = next((name for name, prefixes in groups if run.startswith(prefixes)), run)
        found.setdefault(group, {})[run] = seconds
    return found


def log_cpu(session):
    """Each group's CPU and its runs', the simulator's and the bench's own in Python, and the total."""
    groups = cpu_by_group(session.cpu)
    for group in sorted(groups, key=lambda name: -sum(groups[name].values())):
        runs = groups[group]
        line = f"CPU {group}: {sum(runs.values()):.1f} s"
        if len(runs) > 1:
            line += f" in {len(runs)} runs: " + ", ".join(f"{run} {runs[run]:.1f}" for run in sorted(runs))
        log(line)
    total, simulator = total_seconds(), cpu_seconds()
    log(f"model bench CPU time {total:.0f} s, {simulator:.0f} s of it in ngspice and {total - simulator:.0f} s "
        f"in Python")
    return total


def block_runs(session, points):
    """Pump currents at every code, the clamp's taps, the ring's 16 bands and the header's gate capacitance,
    SIDE_BY_SIDE runs at a time (each run has a name of its own)."""
    with ThreadPoolExecutor(SIDE_BY_SIDE) as pool:
        currents = pool.submit(pump.pump_currents, session, CODES, points)
        clamp = pool.submit(pump.clamp_voltages, session)
        header = pool.submit(ring.header_gate_capacitance, session, design.RESET_BAND, design.VMID)
        bands = {band: pool.submit(ring.ring_frequency, session, band, tuple(points)) for band in ring.BANDS}
    found = clamp.result()
    return (currents.result(), (found["vlo"], found["vmid"], found["vhi"]),
            {band: job.result() for band, job in bands.items()}, header.result())


def jitter_estimate(session, found, currents, gain):
    """Jitter estimate at the 4.0 GHz lock point found, with the trim that calibration picks there, once the
    detector's gain in lock (a future of detector_gain) is in."""
    corner = session.corner
    lock_header = ring.header_gate_capacitance(session, found.band, found.vlock, name="header_cap_lock")
    lock_parts = sizing.filter_from_netlist(session.netlist.read_text(), corner["res_scale"], corner["cap_scale"],
                                            lock_header)
    lock = jitter.Lock(band=found.band, vtune=float(found.vlock), n=design.LOCK_N, parts=lock_parts,
                       icp=current_at(currents, found.trim, found.vlock), kvco=float(found.kvco), trim=found.trim,
                       kpd_over_icp=gain.result()["kpd_over_icp"])
    return jitter.estimate(session, lock, log)


def supply_figures(session, found, gain, paths, header):
    """Deterministic jitter at the lanes for 1 mV at each supply tone, closed and open loop, and the lanes'
    largest displacement after a 10 mV supply step with a 1 ns edge, at the 4.0 GHz lock point with its Kpd and
    trim and the corner's filter parts; tones written to supply.csv. gain and paths are futures of
    detector_gain and pushing.step_run."""
    corner = session.corner
    fref = corner["fref"]
    parts = sizing.filter_from_netlist(session.netlist.read_text(), corner["res_scale"], corner["cap_scale"], header)
    kpd = gain.result()["kpd"]
    push, delay, _ = paths.result()
    loop = supply.Loop(parts=parts, kpd=kpd, kvco=found.kvco, n=design.LOCK_N, fref=fref)
    output = design.LOCK_N * fref
    table = supply.jitter_table(push, SUPPLY_AMPLITUDE, SUPPLY_TONES.values(), output, loop, delay)
    worst_tone, worst = supply.worst_tone(push, SUPPLY_AMPLITUDE, output, loop, delay=delay)
    step, step_time = supply.step_excursion(push, SUPPLY_STEP, SUPPLY_STEP_EDGE, output, loop, delay)
    rows = [("tone", tone, closed, open_) for tone, (closed, open_) in table.items()]
    rows.append(("worst", worst_tone, worst, supply.jitter_pp(push, SUPPLY_AMPLITUDE, worst_tone, output, delay=delay)))
    with open(session.path("supply.csv"), "w") as handle:
        handle.write(",".join(SUPPLY_COLUMNS) + "\n")
        for kind, tone, closed, open_ in rows:
            values = [tone, SUPPLY_AMPLITUDE, output, push, kpd, found.kvco, design.LOCK_N, fref, found.band,
                      found.trim, found.vlock, parts.c1, parts.c2, parts.r2, parts.c3, parts.r3, closed, open_, delay]
            handle.write(f"{corner.name},{kind}," + ",".join(f"{value:.6g}" for value in values) + "\n")
    log(f"supply: pushing {push / 1e9:.4f} GHz/V and the lane buffers' delay {delay * 1e12:+.2f} ps/V at band "
        f"{found.band}, vtune {found.vlock:.4f} V, trim {found.trim} with Kpd {kpd * 1e6:.3f} uA "
        f"({run_seconds(session, 'supply_step') + run_seconds(session, 'supply_step_flat'):.0f} s CPU, transistors); "
        "1 mV gives " + ", ".join(f"{closed * 1e12:.3f} ps ({open_ * 1e12:.3f} open loop) at {tone / 1e6:g} MHz"
                                  for tone, (closed, open_) in table.items())
        + f" peak to peak, and at most {worst * 1e12:.3f} ps at {worst_tone / 1e6:.2f} MHz; a 10 mV step with a 1 ns "
        f"edge moves the lanes by at most {step * 1e12:.2f} ps, {step_time * 1e9:.1f} ns after it starts "
        "(deterministic, from the model)")
    figures = {"supply_pushing_ghz_per_v": push / 1e9, "supply_delay_ps_per_v": delay * 1e12}
    figures.update({f"supply_dj_{name}_ps": table[tone][0] * 1e12 for name, tone in SUPPLY_TONES.items()})
    figures.update(supply_dj_worst_ps=worst * 1e12, supply_dj_worst_tone_mhz=worst_tone / 1e6,
                   supply_step_ps=step * 1e12)
    return figures


def main():
    session = Session("model", CELLS)
    corner = session.corner
    fref = corner["fref"]
    log(f"model bench at {corner.name}, wire_scale {corner['wire_scale']:g}")
    try:
        jitter_corners = figure_corners(JITTER_FIGURE)
    except (OSError, tomllib.TOMLDecodeError) as error:
        log(f"model bench failed: the limits file cannot be read ({error})")
        return 1
    with_jitter = corner.name in jitter_corners
    if not with_jitter:
        log(f"jitter estimate not run at {corner.name}: the rows on {JITTER_FIGURE} are at "
            f"{', '.join(sorted(jitter_corners)) or 'no corner'} only, so no jitter figure is printed")

    # Kpd and the jitter estimate need only the block runs, so they go beside the seeds and the model
    with ThreadPoolExecutor(2) as beside:
        try:
            start = cpu_seconds()
            points = sorted({round(v, 4) for v in design.VTUNE_POINTS})
            currents, clamp, frequencies, header = block_runs(session, points)
            curves = lockpoint.RingCurves(frequencies=frequencies, points=points)
            log(f"block runs: {cpu_seconds() - start:.0f} s CPU; clamp {clamp[0]:.4f} {clamp[1]:.4f} {clamp[2]:.4f} V")
            found = lockpoint.find(curves, design.LOCK_N, fref, clamp)
            gain = beside.submit(detector_gain, session, found, currents)
            noise = beside.submit(jitter_estimate, session, found, currents, gain) if with_jitter else None
            paths = beside.submit(pushing.step_run, session, found.band, found.vlock)
        except FAILURES as error:
            log(f"model bench failed: {error}")
            return 1
        status = model_rows(session, points, currents, clamp, curves, header, gain)
        try:
            figures = noise.result() if noise else {}
        except FAILURES + (jitter.JitterError,) as error:
            log(f"model bench failed in the jitter estimate: {error}")
            return 1
        try:
            ripple = supply_figures(session, found, gain, paths, header)
        except FAILURES as error:
            log(f"model bench failed in the supply figures: {error}")
            return 1
    total = log_cpu(session)
    if status:
        return status
    if figures:
        log("jitter_rms_ps and its sources (ring, R2 and R3 as resistors, pump) are an estimate from .noise and the "
            "ring's impulse sensitivity function, not a measurement")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    for name, value in ripple.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {total:.0f}")
    return 0


def model_rows(session, points, currents, clamp, curves, header, gain):
    """Calibration at every N and count rounding, the pump's seeds, and the loop after trim; prints the rows.
    gain is a future of detector_gain's result, which runs beside the seeds."""
    corner = session.corner
    fref = corner["fref"]
    try:
        loops = lock_points(curves, currents, clamp, fref)
        codes = sorted({point["trim"] for point in loops})

        # Pump over the mismatch seeds at the chosen codes
        if not hasattr(pump, "currents_over_seeds"):
            raise SimulationError("the pump's seeded currents (pump.currents_over_seeds) are not available")
        seeds = range(1, int(corner["mismatch_seeds"]) + 1)
        seeded = pump.currents_over_seeds(session, seeds, codes, points)
        if len(seeded) != len(seeds):
            raise SimulationError(f"{len(seeded)} of {len(seeds)} seeds gave pump currents")
        # read by run, since the jitter estimate's runs go on beside these
        log(f"pump over {len(seeds)} seeds at codes {codes}: {run_seconds(session, 'pump_seed'):.0f} s CPU")
        product = design.target_product()
        seed_errors(loops, seeded, product)

        # Kpd is measured once, at the 4.0 GHz lock point's vtune and trim, and its ratio to Icp there takes
        # every lock point's up and dn currents, at every band and N, to the loop's gain in lock. A detector
        # run at each of the tens of lock points would cost many times the rest of the bench.
        measured = gain.result()
        kpd_over_icp = measured["kpd_over_icp"]
        log(f"Kpd {measured['kpd'] * 1e6:.3f} uA between +-{KPD_OFFSET * 1e12:g} ps about the zero-charge offset "
            f"{measured['zero'] * 1e12:+.3f} ps, against Icp {measured['icp'] * 1e6:.3f} uA, at the "
            f"{design.LOCK_N * fref / 1e9:.2f} GHz lock point ({KPD_STEP * 1e12:g} ps step, search at "
            f"{KPD_SEARCH_STEP * 1e12:g} ps, "
            f"{run_seconds(session, 'kpd'):.0f} s CPU); bandwidth, margin, jitter and lock time take "
            f"{kpd_over_icp:.4f} times Icp, the loop gain row Icp")

        parts = sizing.filter_from_netlist(session.netlist.read_text(), corner["res_scale"], corner["cap_scale"], header)
        bandwidths, margins = loop_bandwidths(loops, parts, fref, kpd_over_icp)

        times = {}
        for n in DIVIDERS:
            entries = [lock_time(point, parts, curves, clamp, fref, kpd_over_icp) for point in loops if point["n"] == n]
            times[n] = max(entries)
            log(f"lock time at N = {n}: {times[n][0]} cycles ({times[n][1]} of them after the release), "
                f"{times[n][0] / fref * 1e6:.2f} us")
    except FAILURES as error:
        log(f"model bench failed: {error}")
        return 1

    worst = max(loops, key=lambda point: abs(point["worst_error"]))
    log(f"{len(loops)} lock points over N = 10 to 16, bands and count roundings; worst loop gain "
        f"{worst['worst_error'] * 100:+.2f}% at N = {worst['n']}, band {worst['band']}, trim {worst['trim']}, "
        f"vtune {worst['vlock']:.4f} V, |KVCO| {worst['kvco'] / 1e9:.3f} GHz/V")
    log("the terms below are at that lock point; trim_step_half is what the chosen code leaves on the logic's "
        "estimate, count_quantisation, curvature_residual and clamp_span divide since they act through that "
        "estimate, and the seed terms are the largest shift of the up and of the dn current")
    log(f"nominal terms together {composed_error(worst['terms']) * 100:+.3f}% against the nominal error "
        f"{worst['error'] * 100:+.3f}%")
    log(f"icp_drawn_ratio is Icp at vmid against the drawn ratio times the sized {design.SIZED.icp * 1e6:.2f} uA; "
        f"icp_reset_pct (code {design.RESET_TRIM} against the sized current) and icp_trim_law_pct (Icp against the "
        "drawn ratio times the corner's own reset current) split it")
    worst_n = max(times, key=lambda n: times[n][0])
    print(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"phase_margin_min_deg = {min(margins):.2f}")
    print(f"kpd_ua = {measured['kpd'] * 1e6:.3f}")
    print(f"icp_at_kpd_ua = {measured['icp'] * 1e6:.3f}")
    print(f"kpd_over_icp = {kpd_over_icp:.4f}")
    print(f"loop_gain_error_pct = {abs(worst['worst_error']) * 100:.2f}")
    for name, value in worst["terms"].items():
        print(f"loop_gain_{name}_pct = {value * 100:+.3f}")
    print(f"icp_reset_pct = {worst['icp_parts']['reset'] * 100:+.3f}")
    print(f"icp_trim_law_pct = {worst['icp_parts']['law'] * 100:+.3f}")
    print(f"lock_time_us = {times[worst_n][0] / fref * 1e6:.3f}")
    print(f"lock_time_n16_us = {times[16][0] / fref * 1e6:.3f}")
    print(f"lock_time_worst_n = {worst_n}")
    drawn = sizing.filter_from_netlist(session.netlist.read_text())
    print(f"filter_area_um2 = {drawn.capacitance() / CAPACITOR_DENSITY:.2f}")
    for code in (0, design.RESET_TRIM, 15):
        print(f"icp_code{code}_ua = {current_at(currents, code, design.VMID) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
