"""Loop bench: the settling run and the transistor run at N = 16 (4.0 GHz)."""

import resource
import sys

import numpy as np

from jonspan import calibration, lock, model, pump, ring, sizing
from jonspan.measure import MeasurementError, crossings, phase_errors
from jonspan.spice import ROOT, Session, SimulationError, read_table

CELLS = ["pfd", "charge_pump", "loop_filter", "tune_clamp", "ring_vco", "lane_buffer",
         "prescaler", "feedback_counter", "div8", "bias"]
N = 16
RESET_TRIM = 8
PHASE_STEP = 40e-12
SETTLING_CYCLES = 60
SETTLING_STEP = 2e-12
TRANSISTOR_OFFSET = 20e-12
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEP = 2e-12
FREE_CYCLES = 3
FREE_TOLERANCE = 1e-3
FIT_POINTS = (0.15, 0.20, 0.25, 0.30, 0.35)
EDGE = 20e-12
POWER_UP = 1e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


def cpu_seconds():
    return resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime + resource.getrusage(resource.RUSAGE_CHILDREN).ru_stime


def bits(name, value, width):
    return {f"{name}{k}": (value >> k) & 1 for k in range(width)}


def code_sources(codes):
    """Static codes from full-swing sources through 1 kOhm."""
    lines = []
    for net, level in codes.items():
        lines.append(f"V_{net} {net}_source 0 {{{'vdd' if level else 0}}}")
        lines.append(f"R_{net} {net}_source {net} 1k")
    return "\n".join(lines)


def reference_clock(first_edge, period, stop):
    high = period / 2 - EDGE
    return (f"V_ref ref_source 0 pulse(0 {{vdd}} {first_edge:.6e} {EDGE:.3e} {EDGE:.3e} {high:.6e} {period:.6e})\n"
            "X_ref_driver ref_source ref vdd 0 bench_driver")


# Lock point: pump, clamp, band, trim, fit

class RingCurves:
    """Transistor ring frequencies, simulated once per band and vtune."""

    def __init__(self, session):
        self.session = session
        self.known = {}

    def __call__(self, band, vtune):
        key = (band, round(vtune, 6))
        if key not in self.known:
            self.known[key] = float(ring.ring_frequency(self.session, band, [vtune])[0])
        return self.known[key]

    def curve(self, band, points):
        missing = [v for v in points if (band, round(v, 6)) not in self.known]
        if missing:
            for v, f in zip(missing, ring.ring_frequency(self.session, band, missing)):
                self.known[(band, round(v, 6))] = float(f)
        return np.array([self.known[(band, round(v, 6))] for v in points])


def lock_point(session):
    """What the loop needs at this corner: pump currents, clamp voltages, band, trim and the ring's curve."""
    fref = session.corner["fref"]
    target = N * fref

    start = cpu_seconds()
    currents = pump.pump_currents(session, codes=range(16), vcp_points=[0.25])
    icp = np.array([0.5 * sum(currents[(code, 0.25)]) for code in range(16)])
    clamp = pump.clamp_voltages(session)
    vlo, vmid, vhi = clamp["vlo"], clamp["vmid"], clamp["vhi"]
    log(f"pump and clamp: Icp(8) = {icp[RESET_TRIM] * 1e6:.2f} uA, clamp {vlo:.4f} {vmid:.4f} {vhi:.4f} V, "
        f"{cpu_seconds() - start:.0f} s CPU")

    start = cpu_seconds()
    curves = RingCurves(session)
    choice = calibration.choose_band(curves, N, fref, vlo, vmid, vhi)
    if choice.failed:
        raise SimulationError(f"no band brackets {target / 1e9:.3f} GHz at {session.corner.name}")
    band = choice.band
    counts = [calibration.count(curves(band, v), calibration.BRACKET_WINDOW, fref) for v in (vlo, vmid, vhi)]
    kvco, crossing = calibration.local_kvco([vlo, vmid, vhi], counts, N, fref)
    product = sizing.target_product()
    trim, trim_error = calibration.trim_code(icp, kvco, N, product)
    frequencies = curves.curve(band, FIT_POINTS)
    fit = np.polyfit(np.array(FIT_POINTS) - 0.25, frequencies, 2)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, target])) if abs(r.imag) < 1e-9]
    inside = [r + 0.25 for r in roots if FIT_POINTS[0] - 0.05 <= r + 0.25 <= FIT_POINTS[-1] + 0.05]
    if not inside:
        raise SimulationError(f"the fitted curve of band {band} does not reach {target / 1e9:.3f} GHz")
    vlock = inside[0]
    header = ring.header_gate_capacitance(session, band, vlock)
    log(f"band {band} (counted {len(choice.counted)} times), KVCO {kvco / 1e9:.3f} GHz/V at {crossing:.4f} V, "
        f"trim {trim} ({trim_error * 100:.1f}% off), lock at {vlock:.4f} V, "
        f"ring runs {cpu_seconds() - start:.0f} s CPU")
    return dict(header=header, icp=icp, currents={code: currents[(code, 0.25)] for code in range(16)}, clamp=(vlo, vmid, vhi), band=band, kvco=kvco, trim=trim, fit=fit, vlock=vlock,
                frequencies=frequencies)


def measure_lock_point():
    """Icp at the reset trim and KVCO at the 4.0 GHz lock point, at tt, for the filter sizing."""
    session = Session("sizing", CELLS, corner="tt")
    point = lock_point(session)
    k2, k1, _ = point["fit"]
    kvco = k1 + 2 * k2 * (point["vlock"] - 0.25)
    return sizing.LockPoint(icp=float(point["icp"][RESET_TRIM]), kvco=float(kvco),
                            header_gate=point["header"],
                            source=f"tt ring bench band {point['band']} and pump bench, transistors")


# Settling run

def settling_run(session, point, behavioural=(), name="settling"):
    """PFD, pump, bias, clamp and filter with the fitted behavioural ring and dividers; blocks named in
    behavioural are replaced by the bench models of the same ports."""
    def block(cell):
        return f"behavioural_{cell}" if cell in behavioural else cell

    pump_extra = f" icp={point['icp'][RESET_TRIM]:.6e}" if "charge_pump" in behavioural else ""
    # the XSPICE detector stopped on "timestep too small" with a 4 ps step and ran with 1 ps
    max_step = 1e-12 if "pfd" in behavioural else SETTLING_STEP
    fref = session.corner["fref"]
    period = 1 / fref
    k2, k1, f0 = point["fit"]
    vlock = point["vlock"]
    first_edge = 2e-9
    stop = first_edge + SETTLING_CYCLES * period
    phase0 = 1 - (first_edge + EDGE / 2 + PHASE_STEP) * fref
    codes = code_sources({**bits("trim", RESET_TRIM, 4), "clamp0": 0, "clamp1": 0})
    body = f"""
.include {ROOT / 'benches/models/bench_driver.sp'}
.include {ROOT / 'benches/models/behavioural_ring_divider.sp'}
.include {ROOT / 'benches/models/behavioural_blocks.sp'}
V_vdd vdd 0 {{vdd}}
{pump.reference_sources()}
{codes}
V_en en_source 0 pwl(0 0 1n 0 {1e-9 + EDGE:.4e} {{vdd}})
R_en en_source en 1k
{reference_clock(first_edge, period, stop)}
Xbias iref vref ibias vlo vmid vhi vdd 0 {block("bias")}
Xpfd ref fb en up upb dn dnb vdd 0 {block("pfd")}
Xpump up upb dn dnb trim0 trim1 trim2 trim3 ibias vcp vdd 0 {block("charge_pump")}{pump_extra}
Xclamp clamp0 clamp1 vlo vmid vhi vcp vdd 0 {block("tune_clamp")}
Xfilter vcp vtune 0 loop_filter
Xring vtune fb_raw vdd 0 behavioural_ring_divider f0={f0:.8e} k1={k1:.8e} k2={k2:.8e} v0=0.25 n={N} ctune={point["header"]:.4e}
X_fb_driver fb_raw fb vdd 0 bench_driver
.ic v(vcp)={vlock:.6f} v(vtune)={vlock:.6f} v(xfilter.mid)={vlock:.6f} v(xring.phase)={phase0:.8f}
.tran 1p {stop:.6e} 0 {max_step:.3e}
.control
run
wrdata {name}.txt v(ref) v(fb) v(vtune) v(up) v(dn)
let stop_reached = time[length(time)-1]
print stop_reached
.endc
"""
    start = cpu_seconds()
    session.run(name, body, stop_time=stop)
    cpu = cpu_seconds() - start
    (time, ref), (_, fb), (_, vtune), (_, up), (_, down) = read_table(session.path(f"{name}.txt"))
    vdd = session.corner.vdd
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    fb_edges = crossings(time, fb, vdd / 2, "rise")
    verdict = lock.settling_verdict(ref_edges, fb_edges, float(vtune[-1]), point["clamp"][::2], period)
    log(f"{name} run: {'locked' if verdict.locked else 'not locked'}, static phase error "
        f"{verdict.static_phase_error * 1e12:.2f} ps, fb period {verdict.fb_period * 1e9:.5f} ns, "
        f"spread {verdict.phase_spread * 1e12:.2f} ps, vtune {verdict.vtune:.4f} V, {cpu:.0f} s CPU")
    for reason in verdict.reasons:
        log(f"{name} run: {reason}")
    _, errors = phase_errors(ref_edges, fb_edges)
    return verdict, cpu, errors


# Transistor run

def tied_codes(codes):
    """Static codes tied to the rails through 1 kOhm, so that they follow the supply's ramp."""
    return "\n".join(f"R_{net} {'vdd' if level else 0} {net} 1k" for net, level in codes.items())


def core_instance(point, en_line):
    lanes = " ".join(f"lane{l}_ph{p}" for l in range(4) for p in range(8))
    codes = {**bits("band", point["band"], 4), **bits("trim", RESET_TRIM, 4), **bits("n", N, 5),
             "clamp0": 0, "clamp1": 0}
    loads = "\n".join(f"C_{name} {name} 0 {{lane_load}}" for name in lanes.split())
    band = " ".join(f"band{k}" for k in range(4))
    trim = " ".join(f"trim{k}" for k in range(4))
    ndiv = " ".join(f"n{k}" for k in range(5))
    return f"""
.include {ROOT / 'circuits/jonspan_core.sp'}
.include {ROOT / 'benches/models/bench_driver.sp'}
V_vdd vdd 0 pwl(0 0 {POWER_UP:.3e} {{vdd}})
{tied_codes(codes)}
{en_line}
R_en en_source en 1k
Xcore ref iref vref en {band} {trim} {ndiv} clamp0 clamp1 {lanes} fb div8 vdd 0 jonspan_core
{loads}
C_fb fb 0 {{wire_cap*wire_scale}}
C_div8 div8 0 {{wire_cap*wire_scale}}
"""


def transistor_deck(session, point, vtune0, stop, en_time, ref_first=None, period=None):
    """The whole IP from a supply ramp with every node at 0 V but the filter's, which start at vtune0.
    The dividers' dynamic nodes have no DC operating point, so the run starts from uic."""
    if en_time is None:
        en_line = "V_en en_source 0 0"
        ref_line = "V_ref ref 0 0"
    else:
        en_line = f"V_en en_source 0 pwl(0 0 {en_time:.6e} 0 {en_time + EDGE:.6e} {{vdd}})"
        ref_line = reference_clock(ref_first, period, stop)
    return f"""
{core_instance(point, en_line)}
{pump.reference_sources()}
{ref_line}
.ic v(xcore.vcp)={vtune0:.6f} v(xcore.vtune)={vtune0:.6f} v(xcore.xfilter.mid)={vtune0:.6f}
.tran 1p {stop:.6e} 0 {TRANSISTOR_STEP:.3e} uic
.control
run
wrdata transistor.txt v(ref) v(fb) v(xcore.vtune) v(xcore.ph0) v(xcore.up) v(xcore.dn) i(v_vdd)
let stop_reached = time[length(time)-1]
print stop_reached
.endc
"""


def transistor_run(session, point, offset=TRANSISTOR_OFFSET, cycles=TRANSISTOR_CYCLES, name="transistor"):
    """Whole transistor IP started in lock: find the fb phase with the detector held in reset, then
    enable it with ref leading fb by offset and run for cycles reference periods."""
    fref = session.corner["fref"]
    period = 1 / fref
    vdd = session.corner.vdd
    vtune0 = point["vlock"]
    start = cpu_seconds()

    for attempt in range(2):
        stop = FREE_CYCLES * period
        session.run(f"{name}_free{attempt}", transistor_deck(session, point, vtune0, stop, None), stop_time=stop)
        columns = read_table(session.path("transistor.txt"))
        time, fb = columns[1]
        fb_edges = crossings(time, fb, vdd / 2, "rise")
        if fb_edges.size < 3:
            raise SimulationError(f"the transistor ring and dividers gave fewer than three fb edges in {FREE_CYCLES} cycles")
        fb_period = fb_edges[-1] - fb_edges[-2]
        error = fb_period / period - 1
        log(f"{name} run, free {attempt}: fb period {fb_period * 1e9:.5f} ns at vtune {vtune0:.5f} V")
        if abs(error) < FREE_TOLERANCE or attempt == 1:
            break
        vtune0 += error * N * fref / point["kvco"]
    # the first fb edges come from the counter's start-up, so ref is aligned to a later one
    ref_first = fb_edges[-2] - offset
    if ref_first - 0.5 * period < 2 * POWER_UP:
        raise SimulationError(f"the fb edge at {fb_edges[-2] * 1e9:.2f} ns is too early to align ref to")
    en_time = ref_first - 0.5 * period
    stop = ref_first + cycles * period
    session.run(name, transistor_deck(session, point, vtune0, stop, en_time, ref_first, period), stop_time=stop)
    cpu = cpu_seconds() - start
    (time, ref), (_, fb), (_, vtune), (_, ph0), (_, up), (_, down), (_, supply) = read_table(
        session.path("transistor.txt"))
    return dict(time=time, ref=ref, fb=fb, vtune=vtune, ph0=ph0, up=up, down=down, supply=supply,
                en_time=en_time, stop=stop, cpu=cpu)


def transistor_checks(session, point, run):
    """Right count, right sign of the correction, and power over the last four reference cycles."""
    vdd = session.corner.vdd
    period = 1 / session.corner["fref"]
    time, en_time = run["time"], run["en_time"]
    fb_edges = crossings(time, run["fb"], vdd / 2, "rise")
    ring_edges = crossings(time, run["ph0"], float(np.median(run["ph0"])), "rise")
    counts = lock.ring_cycles_per_fb(ring_edges, fb_edges[fb_edges > en_time])
    count_ok = bool(np.all(counts == N))

    after = time >= en_time
    dt = np.diff(time[after])
    up_width = float(np.sum(dt * (run["up"][after][1:] > vdd / 2)))
    down_width = float(np.sum(dt * (run["down"][after][1:] > vdd / 2)))
    v_start = float(np.interp(en_time, time, run["vtune"]))
    v_end = float(run["vtune"][-1])
    sign_ok = lock.correction_sign_ok(v_start, v_end, up_width, down_width, fb_lags=True,
                                      kvco_sign=int(np.sign(point["kvco"])), least=1e-5)

    window = time >= run["stop"] - 4 * period
    supply = run["supply"][window]
    power = float(-np.trapezoid(supply, time[window]) / (time[window][-1] - time[window][0]) * vdd)
    log(f"transistor run: ring cycles per fb {list(counts)}, up {up_width * 1e12:.0f} ps, "
        f"down {down_width * 1e12:.0f} ps, vtune {v_start:.5f} -> {v_end:.5f} V, "
        f"power {power * 1e3:.3f} mW, {run['cpu']:.0f} s CPU")
    return count_ok, sign_ok, power


def model_agreement(session, point, settled):
    """The event-driven model's response to the same 40 ps step against the settling run's."""
    corner = session.corner
    parts = sizing.filter_from_netlist(session.netlist.read_text(), corner["res_scale"], corner["cap_scale"],
                                       point["header"])
    k2, k1, f0 = point["fit"]
    vlock = point["vlock"]
    up, down = point["currents"][RESET_TRIM]
    loop = model.Loop(parts, up, down, k1 + 2 * k2 * (vlock - 0.25), f0 + k1 * (vlock - 0.25) + k2 * (vlock - 0.25) ** 2,
                      vlock, N, corner["fref"])
    predicted = model.phase_step(loop, vlock, PHASE_STEP, settled.size)
    return model.agreement_pct(settled, predicted)


def main():
    session = Session("loop", CELLS)
    log(f"loop bench at {session.corner.name}, wire_scale {session.corner['wire_scale']:g}")
    try:
        point = lock_point(session)
        verdict, settling_cpu, settled = settling_run(session, point)
        agreement = model_agreement(session, point, settled)
        run = transistor_run(session, point)
        count_ok, sign_ok, power = transistor_checks(session, point, run)
        transistor_cpu = run["cpu"]
    except (SimulationError, MeasurementError, calibration.CalibrationError, model.ModelError) as error:
        log(f"loop bench failed: {error}")
        return 1
    locked = verdict.locked and count_ok and sign_ok
    log(f"locked from the settling run ({verdict.locked}) and the transistor run (count {count_ok}, sign {sign_ok})")
    log("static_phase_error_ps from the settling run; power_mw from the transistor run; "
        "model_error_pct from the settling run against the event-driven model")
    log(f"CPU: settling run {settling_cpu:.0f} s, transistor run {transistor_cpu:.0f} s")
    print(f"locked = {int(locked)}")
    print(f"static_phase_error_ps = {verdict.static_phase_error * 1e12:.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"model_error_pct = {agreement:.2f}")
    print(f"band = {point['band']}")
    print(f"trim_code = {point['trim']}")
    print(f"kvco_ghz_per_v = {point['kvco'] / 1e9:.4f}")
    print(f"settling_cpu_s = {settling_cpu:.1f}")
    print(f"transistor_cpu_s = {transistor_cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
