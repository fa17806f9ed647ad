"""Loop bench at N = 16 (4.0 GHz): the settling run and the transistor run."""

import argparse
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

import numpy as np

from jonspan import design, lock, lockpoint, model, pump, ring, sizing
from jonspan.calibration import CalibrationError
from jonspan.cputime import cpu_seconds, total_seconds
from jonspan.measure import MeasurementError, crossings, phase_errors
from jonspan.spice import ROOT, Interactive, Session, SimulationError, read_table

CELLS = ["pfd", "charge_pump", "loop_filter", "tune_clamp", "ring_vco", "lane_buffer",
         "prescaler", "feedback_counter", "div8", "bias", "spacing_monitor"]
N = design.LOCK_N
RESET_TRIM = design.RESET_TRIM
EDGE = 20e-12
POWER_UP = 1e-9
PHASE_STEP = 40e-12
SETTLED_FRACTION = 0.02
POWER_CYCLES = 4

# Settling run
# The run lasts the model's settling count times this, then the lock window, for a loop that settles slower
# than its model, as with doubled wire loads.
SETTLING_MARGIN = 1.1
# Halving at tt, ss and ff: 10 ps against 5 ps moved the static phase error by at most 0.07 ps and the model
# error by at most 0.7 points (ff). At 20 and 40 ps the step jumped fb's behavioural edge where it fell just before
# a ref breakpoint (a 29 ps error in one cycle at ff). The default charge tolerance (1e-14 C) lies above a
# wire load's charge, so the step never shrank across the detector's and drivers' edges, and 10 ps then
# stopped there on a time step too small at iref. With the block fitted to the whole IP's free run, 10 ps against
# 5 ps at ss moved the static phase error by 0.02 ps and the model error by 0.02 points (2.732 and 2.751 ps,
# 13.50 and 13.48%).
SETTLING_STEP = 10e-12
SETTLING_OPTIONS = "chgtol=1e-17"
FIRST_REF = 3e-9

# Transistor run
# Halving at tt, ss and ff: 2 ps against 1 ps gave the same counts and signs and moved the power by at most
# 0.05%, for 55% of the CPU.
TRANSISTOR_STEP = 2e-12
TRANSISTOR_OFFSET = 20e-12
TRANSISTOR_CYCLES = 10
SHIFT_AFTER = 5
REF_START = 2e-9
# The ring's period is read over this long a window, once the hold has moved vtune
RING_WINDOW = 2.5e-9
HOLD_SETTLE = 1e-9
FREE_TOLERANCE = 1e-4
FREE_ATTEMPTS = 4
HOLD_OHMS = 10
OPEN_OHMS = 1e12
# The whole IP's own gain is read with the hold this far above the free-running lock point and back, a
# reference period each, so that the release still stops in a low half of ref.
GAIN_STEP = 4e-3
# The ring still drifts from its supply ramp there, by 1.2e-4 over the two periods at ss, 2% of the step's move
GAIN_DRIFT = 0.05
GAIN_SPAN = (0.5, 2.0)
HELD_NODES = ("xcore.vcp", "xcore.vtune", "xcore.xfilter.mid")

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


def tied_codes(codes):
    """Static codes tied to the rails through 1 kOhm, so that they follow the supply's ramp."""
    return "\n".join(f"R_{net} {'vdd' if level else 0} {net} 1k" for net, level in codes.items())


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


def loop_cycles(loop, point, margin=SETTLING_MARGIN):
    settled = model_settling(loop, point)
    cycles = math.ceil(margin * settled) + lock.WINDOW_CYCLES
    log(f"the model settles to {SETTLED_FRACTION * PHASE_STEP * 1e12:.1f} ps in {settled} cycles, "
        f"so the loop runs {cycles} reference cycles")
    return cycles


# Behavioural ring and dividers

@dataclass(frozen=True)
class RingBlock:
    """The settling run's behavioural ring and dividers: f0 + k1 (v - v0) + k2 (v - v0)^2 with f0 = N fref,
    and the header's gate on vtune."""
    k2: float
    k1: float
    v0: float
    ctune: float


def ring_gain(step, period_before, period_stepped, period_after, drift=GAIN_DRIFT):
    """The ring's slope (Hz/V) from its periods before, while and after vtune stands step volts away.

    The mean of the two unmoved readings takes out a drift that runs straight over the three, and a drift of
    more than the given share of the step's move fails.
    """
    values = np.array([step, period_before, period_stepped, period_after], dtype=float)
    if not np.all(np.isfinite(values)) or step == 0 or np.any(values[1:] <= 0):
        raise MeasurementError("a gain reading needs a non-zero step and three positive periods")
    unmoved = 0.5 * (1 / period_before + 1 / period_after)
    moved = 1 / period_stepped - unmoved
    if abs(1 / period_after - 1 / period_before) > drift * abs(moved):
        raise MeasurementError(f"the ring drifted {abs(period_after / period_before - 1):.1e} across the gain "
                               f"reading, against {abs(moved) / unmoved:.1e} for the step")
    return moved / step


def fitted_block(point, hold_vtune, free_error, gain, span=GAIN_SPAN):
    """The block at the whole IP's own lock point: the vtune where its fb runs at fref, from the hold's last
    vtune and the fb period's error there, and its own gain. The curvature and the header's gate stay the ring
    bench's."""
    values = (hold_vtune, free_error, gain)
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("the whole IP's lock point and gain must be finite")
    ratio = gain / point.kvco
    if not span[0] <= ratio <= span[1]:
        raise MeasurementError(f"the whole IP's gain {gain / 1e9:+.3f} GHz/V is {ratio:.2f} times the ring bench's "
                               f"{point.kvco / 1e9:+.3f} GHz/V")
    v0 = hold_vtune + free_error * N * point.fref / gain
    low, high = point.clamp[0], point.clamp[-1]
    if not low <= v0 <= high:
        raise MeasurementError(f"the whole IP locks at {v0:.4f} V, outside {low:.3f} to {high:.3f} V")
    return RingBlock(point.fit[0], gain, v0, point.header)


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


def high_time(time, value, level, start, stop):
    """Time that value spends above level between start and stop."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))) or np.any(np.diff(time) < 0):
        raise MeasurementError("a waveform holds a non-finite sample or time runs back")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasurementError("the window lies outside the waveform")
    inside = (time[:-1] >= start) & (time[1:] <= stop)
    return float(np.sum(np.diff(time)[inside] * (value[:-1][inside] > level)))


def rise_time(time, value, vdd, after, low=0.2, high=0.8):
    """Median 20 to 80% rise time of a clock's rising edges after a time."""
    starts = crossings(time, value, low * vdd, "rise")
    ends = crossings(time, value, high * vdd, "rise")
    starts = starts[starts > after]
    rises = [ends[ends > start][0] - start for start in starts if np.any(ends > start)]
    if not rises:
        raise MeasurementError(f"no whole rising edge after {after * 1e9:.2f} ns")
    return float(np.median(rises))


def correction_signs(time, up, down, vtune, vdd, halves, kvco_sign):
    """For each half (start, stop, fb_lags): the pump's net pulse time (up less dn) and vtune's change over it,
    and whether both move the ring the way that corrects the error.

    fb late wants a faster ring. The up pulse sinks current from vcp and lowers vtune, so with the header's
    negative KVCO a late fb must give more up than dn and a falling vtune.
    """
    results = []
    for start, stop, fb_lags in halves:
        net = high_time(time, up, vdd / 2, start, stop) - high_time(time, down, vdd / 2, start, stop)
        change = float(np.interp(stop, time, vtune) - np.interp(start, time, vtune))
        faster = 1 if fb_lags else -1
        # more up lowers vtune; a lower vtune runs faster when KVCO is negative
        wanted_net = faster * -kvco_sign
        ok = bool(np.sign(net) == wanted_net and np.sign(change) == -wanted_net)
        results.append(dict(net_up=net, vtune_change=change, ok=ok))
    return results


def write_phase_errors(path, ref_edges, measured, predicted):
    with open(path, "w") as handle:
        handle.write("cycle,ref_edge_s,run_ps,model_ps\n")
        for cycle, (edge, run_error, model_error) in enumerate(zip(ref_edges, measured, predicted)):
            handle.write(f"{cycle},{edge:.9e},{run_error * 1e12:.4f},{model_error * 1e12:.4f}\n")


# Settling run

def settling_deck(point, block, cycles, step, name, preset, trim=RESET_TRIM):
    """PFD, pump, bias, clamp and filter as transistors with the fitted behavioural ring and dividers.

    The run starts from the DC operating point with the detector held in reset and the pump's, bias's and
    clamp's nodes held at their own operating point, so the pump, its dummy node and iref have settled, and
    the enable rises half a period before the first reference edge, as at Close.
    fb's first edge comes PHASE_STEP after ref's at the clock drivers' inputs.
    """
    period = 1 / point.fref
    rises = FIRST_REF + period * np.arange(cycles)
    stop = rises[-1] + 0.75 * period
    en_time = FIRST_REF - 0.5 * period
    phase0 = 1 - (FIRST_REF + EDGE / 2 + PHASE_STEP) * point.fref
    codes = code_sources({**bits("trim", trim, 4), "clamp0": 0, "clamp1": 0})
    body = f"""
.include {ROOT / pump.CLOCK_DRIVER}
.include {ROOT / 'benches/models/behavioural_ring_divider.sp'}
V_vdd vdd 0 {{vdd}}
{pump.reference_sources()}
{codes}
V_en en_source 0 pwl(0 0 {en_time:.6e} 0 {en_time + EDGE:.6e} {{vdd}})
R_en en_source en 1k
{reference_clock(rises, period)}
Xbias iref vref ibias vlo vmid vhi vdd 0 bias
Xpfd ref fb en up upb dn dnb vdd 0 pfd
Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 charge_pump
Xclamp clamp0 clamp1 vlo vmid vhi vcp vdd 0 tune_clamp
Xfilter vcp vtune vdd loop_filter
Xring vtune fb_raw vdd 0 behavioural_ring_divider fref={point.fref:.8e} n={N} f0={N * point.fref:.8e}
+ k1={block.k1:.8e} k2={block.k2:.8e} v0={block.v0:.7f} ctune={block.ctune:.4e} phase0={phase0:.8f}
X_fb_driver fb_raw fb vdd 0 bench_driver
C_fb fb 0 {{wire_cap*wire_scale}}
.ic v(vcp)={block.v0:.7f} v(vtune)={block.v0:.7f} v(xfilter.mid)={block.v0:.7f} v(xring.deviation)=0
{preset}
.save v(ref) v(fb) v(vtune) v(vcp) v(xpump.dummy)
.option {SETTLING_OPTIONS}
.tran 1p {stop:.6e} 0 {step:.3e}
.control
run
wrdata {name}.txt v(ref) v(fb) v(vtune) v(vcp) v(xpump.dummy)
let stop_reached = time[length(time)-1]
print stop_reached
.endc
"""
    return body, stop, rises


def settling_run(session, point, block, loop, cycles, operating_point, step=SETTLING_STEP, name="settling",
                 trim=RESET_TRIM):
    body, stop, rises = settling_deck(point, block, cycles, step, name, preset_lines(operating_point, ""), trim)
    session.run(name, body, stop_time=stop)
    (time, ref), (_, fb), (_, vtune), (_, vcp), (_, dummy) = read_table(session.path(f"{name}.txt"))
    vdd = session.corner.vdd
    period = 1 / point.fref
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    fb_edges = crossings(time, fb, vdd / 2, "rise")
    if ref_edges.size != cycles:
        raise MeasurementError(f"the settling run holds {ref_edges.size} ref edges, not {cycles}")
    verdict = lock.settling_verdict(ref_edges, fb_edges, float(vtune[-1]), point.clamp[::2], period)
    errors = errors_by_cycle(ref_edges, fb_edges, ref_edges, period)
    predicted = model.phase_step(loop, point.vlock, PHASE_STEP, cycles)
    error_pct = model_error_pct(errors, predicted)
    dummy_offsets = pump.offsets_at(ref_edges, time, dummy, vcp)
    write_phase_errors(session.path(f"{name}_phase_errors.csv"), ref_edges, errors, predicted)
    return dict(verdict=verdict, errors=errors, predicted=predicted, model_error=error_pct,
                dummy_offsets=dummy_offsets, fb_rise=rise_time(time, fb, vdd, ref_edges[0]), cpu=session.cpu[name],
                step=step)


# Transistor run

# the monitor's controls, all low: the monitor is off, as in normal running
MONITOR_OFF = ["mon_lane0", "mon_lane1", "mon_sel0", "mon_sel1", "mon_sel2"] + [f"mon_code{bit}" for bit in range(7)] + [
    "mon_zero", "mon_en", "mon_sample"]


def core_instance(point, en_line, trim=RESET_TRIM):
    lanes = " ".join(f"lane{l}_ph{p}" for l in range(4) for p in range(8))
    codes = {**bits("band", point.band, 4), **bits("trim", trim, 4), **bits("n", N, 5), "clamp0": 0, "clamp1": 0,
             **{name: 0 for name in MONITOR_OFF}}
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
Xcore ref iref vref en {band} {trims} {ndiv} clamp0 clamp1 {lanes} fb div8 {" ".join(MONITOR_OFF)} mon_out vdd 0 jonspan_core
{loads}
C_fb fb 0 {{wire_cap*wire_scale}}
C_div8 div8 0 {{wire_cap*wire_scale}}
C_mon_out mon_out 0 {{wire_cap*wire_scale}}
"""


BIAS_PRESET = re.compile(r"^\s*((?:iref|ibias|vlo|vmid|vhi)|(?:xpump|xbias|xclamp)\.[\w.]+)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


def bias_operating_point(session, point, trim=RESET_TRIM):
    """Node voltages of the pump, bias and clamp at their operating point with the detector idle and vcp at the
    lock voltage.

    The pump's long stacks load iref and the p mirror's gate with picofarads, which iref charges over tens of
    nanoseconds after a supply ramp, so a run from rest would enable the detector before the pump's currents
    and its dummy node had settled. This operating point of the three blocks alone converges where the
    settling deck's own failed at ff with doubled wire loads.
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
    found = {name: float(value) for name, value in BIAS_PRESET.findall(log)}
    if "xpump.pgate" not in found:
        raise SimulationError("bias_preset: the operating point holds no pump node")
    return found


def preset_lines(found, prefix):
    """.ic lines for the operating point's nodes, inside the instance prefix (iref is a port)."""
    terms = [f"v({name if name == 'iref' else prefix + name})={value:.6f}" for name, value in found.items()]
    return "\n".join(".ic " + " ".join(terms[k:k + 8]) for k in range(0, len(terms), 8))


# ngspice takes no .ic on the devices' internal nodes, so a start from uic throws ibias from its preset and the
# bias relaxes through the 1 MOhm iref source over about 50 ns, with the sink 18% high at 24 ns (ss). Holding
# these four nodes at the operating point through the supply ramp gives the preset current from the start.
HELD_BIAS_NODES = ("iref", "ibias", "xpump.pgate", "xpump.ngate")
BIAS_HOLD_TIME = 3e-9


def bias_hold_lines(found, prefix, nodes=HELD_BIAS_NODES, tag="bias"):
    """Sources and switches that hold the given nodes (the bias's and pump's gate nodes unless told) at the
    operating point found until BIAS_HOLD_TIME, then open to 1e12 Ohm."""
    missing = [node for node in nodes if node not in found]
    if missing:
        raise SimulationError(f"the operating point holds no {', '.join(missing)}")
    lines = []
    for index, node in enumerate(nodes):
        net = node if node == "iref" else prefix + node
        lines += [f"V_{tag}_hold{index} {tag}_hold{index} 0 {found[node]:.6f}",
                  f"S_{tag}_hold{index} {net} {tag}_hold{index} {tag}_hold_control 0 {tag}_hold_switch"]
    lines += [f"V_{tag}_hold_control {tag}_hold_control 0 pwl(0 1 {BIAS_HOLD_TIME:.3e} 1 {BIAS_HOLD_TIME + EDGE:.3e} 0)",
              f".model {tag}_hold_switch sw vt=0.5 vh=0.1 ron={HOLD_OHMS} roff={OPEN_OHMS:g}"]
    return "\n".join(lines)


def header_hold_lines(session, point, operating_point, prefix="xcore."):
    """Holds for the ring header's bias at its operating point through the supply ramp: its RC returns to vdd,
    so from uic the fixed fingers' gate would start at vdd and take about a microsecond to come down. The
    leg's gate takes the bias block's own vhi, which sits a little below 0.95 vref behind vref's source: with
    the bench's ideal tap the whole IP's free run at ff still drifted 2e-4 after four moves of vtune."""
    if "vhi" not in operating_point:
        raise SimulationError("the operating point holds no vhi for the header's leg")
    header = ring.header_bias_point(session, point.band, point.vlock, vhdr=operating_point["vhi"])
    found = {f"xring.{node}": value for node, value in header.items()}
    return bias_hold_lines(found, prefix, tuple(found), "header")


TRANSISTOR_VECTORS = ("v(ref)", "v(fb)", "v(lane0_ph0)", "v(xcore.vtune)", "v(xcore.vcp)", "v(xcore.xpump.dummy)",
                      "v(xcore.up)", "v(xcore.dn)", "i(v_vdd)")
TRANSISTOR_NAMES = ("ref", "fb", "ring", "vtune", "vcp", "dummy", "up", "down", "supply")


def transistor_deck(point, vtune0, step, preset, stop, trim=RESET_TRIM):
    """The whole IP from a supply ramp, with the filter's three nodes held at vtune0 through 10 Ohm from a
    bench source until the free-running point is found. The dividers' dynamic nodes have no DC operating point,
    so the run starts from uic. ref runs from REF_START, and the detector is held in reset until its enable
    source is altered."""
    period = 1 / point.fref
    return f"""
{core_instance(point, "V_en en_source 0 dc 0", trim)}
{pump.reference_sources()}
V_ref ref_source 0 pulse(0 {{vdd}} {REF_START:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
X_ref_driver ref_source ref vdd 0 bench_driver
V_hold hold 0 dc {vtune0:.6f}
{chr(10).join(f"R_hold{k} hold {node} {HOLD_OHMS}" for k, node in enumerate(HELD_NODES))}
.ic {" ".join(f"v({node})={vtune0:.6f}" for node in HELD_NODES)}
{preset}
.save {" ".join(TRANSISTOR_VECTORS)}
.tran 1p {stop:.6e} 0 {step:.3e} uic
"""


def read_transistor(session, name):
    table = read_table(session.path(f"{name}.txt"))
    run = {key: table[k][1] for k, key in enumerate(TRANSISTOR_NAMES)}
    run["time"] = table[0][0]
    return run


def ring_period(run, vdd, start, stop):
    """Mean period of the lane output of ph0 between start and stop."""
    edges = crossings(run["time"], run["ring"], vdd / 2, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 4:
        raise MeasurementError(f"only {edges.size} ring edges between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    return (edges[-1] - edges[0]) / (edges.size - 1)


def next_fb_edge(run, vdd, last_fb, ring_period_now, after):
    """The first fb edge after a time, predicted from the ring's edges: fb follows every N-th ring edge with a
    fixed delay, and the ring's later edges come at its present period, whatever vtune was before."""
    ring_edges = crossings(run["time"], run["ring"], vdd / 2, "rise")
    before = np.nonzero(ring_edges <= last_fb)[0]
    if before.size == 0 or ring_edges.size < 2:
        raise MeasurementError("no ring edge precedes the last fb edge")
    anchor = int(before[-1])
    delay = last_fb - ring_edges[anchor]
    last = ring_edges.size - 1
    index = anchor + N * max(1, math.ceil((last - anchor) / N))
    while ring_edges[-1] + (index - last) * ring_period_now + delay < after:
        index += N
    return float(ring_edges[-1] + (index - last) * ring_period_now + delay)


def ref_timing(period, vdd):
    """The PULSE line's values with the first rising edge (its middle) at rise. ngspice's alter takes numbers
    only: a parameter in braces leaves the source as it was, without a message."""
    def values(rise):
        return f"[ 0 {vdd:g} {rise - EDGE / 2:.9e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e} ]"
    return values


def process_seconds(pid):
    """CPU seconds that a running process has used so far, from /proc."""
    try:
        with open(f"/proc/{pid}/stat") as handle:
            fields = handle.read().rsplit(")", 1)[1].split()
    except OSError as error:
        raise SimulationError(f"no CPU time for process {pid}: {error}") from None
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def transistor_run(session, point, preset, step=TRANSISTOR_STEP, name="transistor", trim=RESET_TRIM, cycles=True):
    """The whole transistor IP in one transient: free-running with the filter held, stopped while the hold
    source moves vtune to the free-running lock point within FREE_TOLERANCE, the hold GAIN_STEP above it for a
    period and back for the whole IP's own gain, then released, ref aligned 20 ps ahead of fb, the detector
    enabled half a period before ref's first edge, and ref moved 40 ps later after SHIFT_AFTER cycles. Every
    stop falls in a low half of ref, so that the re-timed ref never jumps. Without cycles the run ends after
    the gain."""
    period = 1 / point.fref
    vdd = session.corner.vdd
    limit = REF_START + (FREE_ATTEMPTS + 6 + TRANSISTOR_CYCLES) * 2 * period
    run = Interactive(session, name, transistor_deck(point, point.vlock, step, preset, limit, trim))
    vectors = " ".join(TRANSISTOR_VECTORS)
    try:
        # free run, the hold moving vtune
        vtune = point.vlock
        now = REF_START + 0.75 * period
        changed = POWER_UP
        for attempt in range(FREE_ATTEMPTS + 1):
            now = run.advance(now)
            run.command(f"wrdata {name}.txt {vectors}")
            free = read_transistor(session, name)
            window_start = max(changed + HOLD_SETTLE, now - RING_WINDOW - HOLD_SETTLE)
            measured = N * ring_period(free, vdd, window_start, now)
            error = measured / period - 1
            log(f"{name}: fb period {measured * 1e9:.6f} ns ({error:+.2e}) at vtune {vtune:.6f} V, "
                f"{now * 1e9:.2f} ns")
            if abs(error) < FREE_TOLERANCE:
                break
            if attempt == FREE_ATTEMPTS:
                raise SimulationError(f"the free-running fb period is still {error:+.2e} off after "
                                      f"{FREE_ATTEMPTS} moves of vtune")
            vtune += error * N * point.fref / point.kvco
            run.command(f"alter V_hold dc = {vtune:.7f}")
            changed = now
            now += period

        # the whole IP's gain about its lock point
        before = measured / N
        gain_start = process_seconds(run.process.pid)
        periods = []
        for level in (vtune + GAIN_STEP, vtune):
            run.command(f"alter V_hold dc = {level:.7f}")
            start, now = now, run.advance(now + period)
            run.command(f"wrdata {name}.txt {vectors}")
            free = read_transistor(session, name)
            periods.append(ring_period(free, vdd, start + HOLD_SETTLE, now))
        gain_cpu = process_seconds(run.process.pid) - gain_start
        gain = ring_gain(GAIN_STEP, before, *periods)
        measured = N * periods[-1]
        log(f"{name}: whole IP's gain {gain / 1e9:+.4f} GHz/V from fb periods {before * N * 1e9:.6f}, "
            f"{periods[0] * N * 1e9:.6f} and {periods[1] * N * 1e9:.6f} ns at {vtune:.6f}, "
            f"{vtune + GAIN_STEP:.6f} and {vtune:.6f} V, {gain_cpu:.0f} s CPU")
        figures = dict(hold_vtune=vtune, free_error=error, gain=gain, gain_cpu=gain_cpu,
                       fb_rise=rise_time(free["time"], free["fb"], vdd, changed + HOLD_SETTLE))
        if cycles:
            # release, then ref 20 ps ahead of an fb edge at least half a period and a margin away
            fb_edges = crossings(free["time"], free["fb"], vdd / 2, "rise")
            ref_edges = crossings(free["time"], free["ref"], vdd / 2, "rise")
            if fb_edges.size < 2 or ref_edges.size < 2:
                raise MeasurementError(f"the free run gave {fb_edges.size} fb and {ref_edges.size} ref edges")
            driver_delay = float(np.mean(ref_edges - (REF_START + EDGE / 2 + period * np.arange(ref_edges.size))))
            earliest = now + 0.5 * period + TRANSISTOR_OFFSET + 4 * EDGE
            first_fb = next_fb_edge(free, vdd, fb_edges[-1], measured / N, earliest)
            first_ref = first_fb - TRANSISTOR_OFFSET
            timing = ref_timing(period, vdd)
            for k in range(len(HELD_NODES)):
                run.command(f"alter R_hold{k} = {OPEN_OHMS:g}")
            run.command(f"alter @V_ref[pulse] = {timing(first_ref - driver_delay)}")
            en_time = run.advance(first_ref - 0.5 * period)
            run.command(f"alter V_en dc = {vdd}")

            # ten cycles, ref 40 ps later after the fifth
            shift_time = run.advance(first_ref + (SHIFT_AFTER - 0.25) * period)
            run.command(f"alter @V_ref[pulse] = {timing(first_ref - driver_delay + 2 * TRANSISTOR_OFFSET)}")
            end = run.advance(first_ref + 2 * TRANSISTOR_OFFSET + (TRANSISTOR_CYCLES - 0.25) * period)
            run.command(f"wrdata {name}.txt {vectors}")
    finally:
        run.close(check=False)
    if run.process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {run.process.returncode}")
    if not cycles:
        return dict(figures, cpu=session.cpu[name], step=step)
    result = dict(read_transistor(session, name), **figures, en_time=en_time, shift_time=shift_time, end=end,
                  driver_delay=driver_delay, cpu=session.cpu[name], step=step)
    planned = first_ref + period * np.arange(TRANSISTOR_CYCLES) + 2 * TRANSISTOR_OFFSET * (
        np.arange(TRANSISTOR_CYCLES) >= SHIFT_AFTER)
    check_ref_edges(result, vdd, planned)
    return result


def check_ref_edges(run, vdd, planned, tolerance=2e-12):
    """ref's edges after the enable where the alters put them, so that a source left unchanged fails."""
    edges = crossings(run["time"], run["ref"], vdd / 2, "rise")
    edges = edges[edges > run["en_time"]]
    if edges.size != len(planned) or np.max(np.abs(edges - planned)) > tolerance:
        raise MeasurementError(f"ref's edges after the enable ({' '.join(f'{e * 1e9:.4f}' for e in edges)} ns) are "
                               f"not the planned ones ({' '.join(f'{e * 1e9:.4f}' for e in planned)} ns)")


def transistor_figures(run, point, vdd):
    """Counts, correction signs in each half, power over the last four cycles and the dummy node's offset from
    vcp at every ref edge after the enable."""
    period = 1 / point.fref
    time = run["time"]
    ref_edges = crossings(time, run["ref"], vdd / 2, "rise")
    fb_edges = crossings(time, run["fb"], vdd / 2, "rise")
    ring_edges = crossings(time, run["ring"], vdd / 2, "rise")
    ref_edges = ref_edges[ref_edges > run["en_time"]]
    if ref_edges.size != TRANSISTOR_CYCLES:
        raise MeasurementError(f"the transistor run holds {ref_edges.size} ref edges after the enable, "
                               f"not {TRANSISTOR_CYCLES}")
    counts = lock.ring_cycles_per_fb(ring_edges, fb_edges[fb_edges > run["en_time"]])
    halves = [(ref_edges[0] - 0.25 * period, run["shift_time"], True), (run["shift_time"], run["end"], False)]
    signs = correction_signs(time, run["up"], run["down"], run["vtune"], vdd, halves, int(np.sign(point.kvco)))
    power = mean_power(time, run["supply"], vdd, time[-1] - POWER_CYCLES * period, time[-1])
    offsets = pump.offsets_at(ref_edges, time, run["dummy"], run["vcp"])
    _, errors = phase_errors(ref_edges, fb_edges[fb_edges > run["en_time"]])
    return dict(counts=counts, counts_ok=lock.every_count(counts, N) and counts.size >= TRANSISTOR_CYCLES - 1,
                signs=signs, power=power, dummy_offsets=offsets, errors=errors)


# Bench

def bench_name(settling_step, transistor_step, only=None):
    """Session name, so that runs at other steps, or one run alone, keep folders of their own."""
    name = "loop" if only is None else f"loop_{only}"
    if not math.isclose(settling_step, SETTLING_STEP):
        name += f"_settling{settling_step * 1e12:g}ps"
    if not math.isclose(transistor_step, TRANSISTOR_STEP):
        name += f"_transistor{transistor_step * 1e12:g}ps"
    return name


HALVING_TOLERANCE = {"static_phase_error_ps": 0.5, "model_error_pct": 1.0}
POWER_TOLERANCE = 0.01


def halving(settling_step, transistor_step):
    """Each run at its step and at half of it, from one lock point: the settling run's lock verdict, static
    phase error and model error, and the transistor run's counts, signs and power."""
    session = Session("loop_halving", CELLS)
    vdd = session.corner.vdd
    try:
        point = lockpoint.measure(session, codes=(RESET_TRIM,))
        loop = phase_loop(session, point)
        cycles = loop_cycles(loop, point)
        operating_point = bias_operating_point(session, point)
        preset = preset_lines(operating_point, "xcore.") + "\n" + header_hold_lines(session, point, operating_point)
        settling, transistor = {}, {}
        with ThreadPoolExecutor(2) as pool:
            for step in (transistor_step, transistor_step / 2):
                transistor[step] = pool.submit(transistor_run, session, point, preset, step,
                                               f"transistor_{step * 1e12:g}ps")
            runs = {step: future.result() for step, future in transistor.items()}
            transistor = {step: transistor_figures(run, point, vdd) | {key: run[key] for key in ("cpu", "gain")}
                          for step, run in runs.items()}
            full = runs[transistor_step]
            block = fitted_block(point, full["hold_vtune"], full["free_error"], full["gain"])
            for step in (settling_step, settling_step / 2):
                settling[step] = pool.submit(settling_run, session, point, block, loop, cycles, operating_point,
                                             step, f"settling_{step * 1e12:g}ps")
            settling = {step: future.result() for step, future in settling.items()}
    except FAILURES as error:
        log(f"loop halving failed: {error}")
        return 1

    same = True
    for step, result in settling.items():
        verdict = result["verdict"]
        print(f"settling_{step * 1e12:g}ps_locked = {int(verdict.locked)}")
        print(f"settling_{step * 1e12:g}ps_static_phase_error_ps = {verdict.static_phase_error * 1e12:.3f}")
        print(f"settling_{step * 1e12:g}ps_model_error_pct = {result['model_error']:.2f}")
        print(f"settling_{step * 1e12:g}ps_cpu_s = {result['cpu']:.1f}")
    full, half = (settling[step] for step in (settling_step, settling_step / 2))
    moves = {"static_phase_error_ps": abs(full["verdict"].static_phase_error - half["verdict"].static_phase_error) * 1e12,
             "model_error_pct": abs(full["model_error"] - half["model_error"])}
    same &= full["verdict"].locked == half["verdict"].locked
    for key, move in moves.items():
        print(f"settling_move_{key} = {move:.3f}")
        same &= move <= HALVING_TOLERANCE[key]
    for step, result in transistor.items():
        print(f"transistor_{step * 1e12:g}ps_counts_ok = {int(result['counts_ok'])}")
        print(f"transistor_{step * 1e12:g}ps_signs = {' '.join(str(int(entry['ok'])) for entry in result['signs'])}")
        print(f"transistor_{step * 1e12:g}ps_power_mw = {result['power'] * 1e3:.4f}")
        print(f"transistor_{step * 1e12:g}ps_dummy_offset_first_mv = {result['dummy_offsets'][0] * 1e3:.3f}")
        print(f"transistor_{step * 1e12:g}ps_ring_gain_ghz_per_v = {result['gain'] / 1e9:.4f}")
        print(f"transistor_{step * 1e12:g}ps_cpu_s = {result['cpu']:.1f}")
    full, half = (transistor[step] for step in (transistor_step, transistor_step / 2))
    power_move = abs(full["power"] / half["power"] - 1)
    print(f"transistor_move_power_pct = {power_move * 100:.3f}")
    same &= (full["counts_ok"] == half["counts_ok"] and power_move <= POWER_TOLERANCE
             and [entry["ok"] for entry in full["signs"]] == [entry["ok"] for entry in half["signs"]])
    print(f"halving_within_tolerance = {int(same)}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m benches.loop")
    parser.add_argument("--settling-step", type=float, default=SETTLING_STEP * 1e12, metavar="PS",
                        help="maximum time step of the settling run in ps (default %(default)g)")
    parser.add_argument("--transistor-step", type=float, default=TRANSISTOR_STEP * 1e12, metavar="PS",
                        help="maximum time step of the transistor run in ps (default %(default)g)")
    parser.add_argument("--only", choices=("settling", "transistor"), help="run one of the two runs alone")
    parser.add_argument("--halve", action="store_true",
                        help="run each of the two runs at its step and at half of it, side by side, and compare")
    args = parser.parse_args(argv)
    if not (args.settling_step > 0 and args.transistor_step > 0):
        parser.error("the maximum steps must be positive")
    settling_step, transistor_step = args.settling_step * 1e-12, args.transistor_step * 1e-12

    if args.halve:
        return halving(settling_step, transistor_step)
    session = Session(bench_name(settling_step, transistor_step, args.only), CELLS)
    corner = session.corner
    vdd = corner.vdd
    log(f"loop bench at {corner.name}, wire_scale {corner['wire_scale']:g}: settling run at "
        f"{args.settling_step:g} ps, transistor run at {args.transistor_step:g} ps")
    cpu = {}
    try:
        start = cpu_seconds()
        point = lockpoint.measure(session, codes=(RESET_TRIM,))
        cpu["lock_point"] = cpu_seconds() - start
        log(f"lock point: band {point.band}, calibration picks trim {point.trim}, both runs hold trim "
            f"{RESET_TRIM}, vtune {point.vlock:.4f} V, {cpu['lock_point']:.0f} s CPU")
        settling = transistor = None
        operating_point = bias_operating_point(session, point)
        cpu["bias_preset"] = session.cpu["bias_preset"]

        # the transistor run's free run gives the block its lock point and gain, so it runs first
        preset = preset_lines(operating_point, "xcore.") + "\n" + header_hold_lines(session, point, operating_point)
        if args.only == "settling":
            run = transistor_run(session, point, preset, transistor_step, name="ring_fit", cycles=False)
            cpu["ring_fit"] = run["cpu"]
        else:
            run = transistor_run(session, point, preset, transistor_step)
            transistor = transistor_figures(run, point, vdd)
            cpu["transistor_run"] = run["cpu"]
        cpu["ring_gain"] = run["gain_cpu"]
        block = fitted_block(point, run["hold_vtune"], run["free_error"], run["gain"])
        log(f"behavioural ring and dividers: {block.k1 / 1e9:+.4f} GHz/V (the ring bench's {point.kvco / 1e9:+.4f}, "
            f"{block.k1 / point.kvco:.3f} times), 4 GHz at {block.v0:.5f} V ({(block.v0 - point.vlock) * 1e3:+.3f} mV "
            f"from the ring bench's), from the whole IP's free run")
        if args.only != "transistor":
            loop = phase_loop(session, point)
            cycles = loop_cycles(loop, point)
            settling = settling_run(session, point, block, loop, cycles, operating_point, settling_step)
            cpu["settling_run"] = settling["cpu"]
    except FAILURES as error:
        log(f"loop bench failed: {error}; {total_seconds():.0f} s CPU")
        return 1

    locked = True
    if settling is not None:
        verdict = settling["verdict"]
        for reason in verdict.reasons:
            log(f"settling run: {reason}")
        settled = cycles_to_lock(settling["errors"], SETTLED_FRACTION * PHASE_STEP)
        log(f"settling run: first phase error {settling['errors'][0] * 1e12:.2f} ps, fb period "
            f"{verdict.fb_period * 1e9:.5f} ns, spread {verdict.phase_spread * 1e12:.2f} ps, vtune "
            f"{verdict.vtune:.4f} V at the end, dummy less vcp at the first ref edge "
            f"{settling['dummy_offsets'][0] * 1e3:+.2f} mV, {settling['cpu']:.0f} s CPU")
        log(f"settling run: phase errors {' '.join(f'{e * 1e12:.1f}' for e in settling['errors'][:8])} ps in "
            f"cycles 0 to 7, the model's {' '.join(f'{e * 1e12:.1f}' for e in settling['predicted'][:8])} ps")
        log(f"fb's 20 to 80% rise at the detector: {settling['fb_rise'] * 1e12:.2f} ps in the settling run, "
            f"{run['fb_rise'] * 1e12:.2f} ps in the whole IP's free run")
        locked = locked and verdict.locked
        print(f"static_phase_error_ps = {verdict.static_phase_error * 1e12:.3f}")
        print(f"model_error_pct = {settling['model_error']:.2f}")
        print(f"settling_locked = {int(verdict.locked)}")
        print(f"settling_cycles = {settling['errors'].size}")
        print(f"settling_cycles_to_lock = {settled if settled is not None else -1}")
        print(f"settling_dummy_offset_first_mv = {settling['dummy_offsets'][0] * 1e3:.3f}")
        print(f"settling_step_ps = {args.settling_step:g}")
    if transistor is not None:
        signs = transistor["signs"]
        offsets = transistor["dummy_offsets"] * 1e3
        log(f"transistor run: ring cycles per fb {[int(c) for c in transistor['counts']]}, phase errors "
            f"{' '.join(f'{e * 1e12:+.1f}' for e in transistor['errors'])} ps")
        for label, entry in zip(("fb 20 ps late", "fb 20 ps early"), signs):
            log(f"transistor run, {label}: up less dn {entry['net_up'] * 1e12:+.1f} ps, vtune "
                f"{entry['vtune_change'] * 1e3:+.3f} mV, {'right' if entry['ok'] else 'wrong'} sign")
        log(f"transistor run: dummy less vcp at each ref edge after the enable "
            f"{' '.join(f'{value:+.2f}' for value in offsets)} mV")
        transistor_ok = transistor["counts_ok"] and all(entry["ok"] for entry in signs)
        locked = locked and transistor_ok
        print(f"power_mw = {transistor['power'] * 1e3:.4f}")
        print(f"transistor_ok = {int(transistor_ok)}")
        print(f"dummy_offset_first_mv = {offsets[0]:.3f}")
        print(f"dummy_offset_max_mv = {pump.largest_magnitude(offsets):.3f}")
        print(f"transistor_step_ps = {args.transistor_step:g}")
    if args.only is None:
        print(f"locked = {int(locked)}")
    log("static_phase_error_ps, model_error_pct and settling_* come from the settling run (transistor PFD, pump, "
        "bias, clamp and filter, behavioural ring and dividers); power_mw, transistor_ok and dummy_offset_* from "
        "the transistor run (the whole IP); ring_* from the whole IP's free run, which fits the behavioural block; "
        "locked needs both runs")
    print(f"band = {point.band}")
    print(f"trim = {RESET_TRIM}")
    print(f"ring_gain_ghz_per_v = {block.k1 / 1e9:.4f}")
    print(f"ring_gain_ratio = {block.k1 / point.kvco:.4f}")
    print(f"ring_lock_offset_mv = {(block.v0 - point.vlock) * 1e3:.3f}")
    for key, seconds in cpu.items():
        print(f"{key}_cpu_s = {seconds:.1f}")
    print(f"cpu_s = {total_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
