"""Ring oscillator decks and the band arithmetic of the ring bench."""

import re

import numpy as np

from jonspan import measure
from jonspan.design import CLAMP_FRACTIONS, RESET_BAND, VMID, VTUNE_POINTS, VTUNE_WINDOW
from jonspan.spice import SimulationError, read_table

BANDS = range(16)

# Bank design ratio between adjacent bands, used only to size runs
BAND_RATIO = 4.2 ** (1 / 15)
START_BAND = RESET_BAND

# Gate fins of the prescaler's and div8's clock inputs (n, p), the load on out4 in the core
DIVIDER_LOAD_FINS = (16, 13)

# Run sizing, all by count
STEPS_PER_CYCLE = 50
# Steps of 21 ps (ss, band 15) and 9.4 ps (ff with C 20% high, band 15) stopped with a time step too small
# on the ring supply, so the step is capped at about half the smaller.
MAX_STEP = 5e-12
SETTLE_CYCLES = 1.0
MEASURE_CYCLES = 3
PROBE_STEP = 3e-12
PROBE_LENGTH = 1.5e-9
PROBE_EDGES = 3
PROBE_DOUBLINGS = 4
PUSHING_STEP = 0.01


class RingError(ValueError):
    pass


# Arithmetic on measured curves

def _curve(frequencies):
    values = np.asarray(frequencies, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RingError("a band needs two or more positive, finite frequencies")
    return values


def fine_range_pct(frequencies):
    """(fmax - fmin) over the centre frequency (fmax + fmin)/2 of one band over the window, in %."""
    values = _curve(frequencies)
    high, low = values.max(), values.min()
    return 100.0 * (high - low) / (0.5 * (high + low))


def overlap_pct(slower, faster):
    """Overlap of two adjacent bands: fmax of the slower band minus fmin of the faster band,
    over the boundary frequency (the mean of those two), in %. Negative means a gap."""
    slower, faster = _curve(slower), _curve(faster)
    if slower.mean() >= faster.mean():
        raise RingError("the bands are swapped: the slower band runs faster on average")
    slow_top, fast_bottom = slower.max(), faster.min()
    boundary = 0.5 * (slow_top + fast_bottom)
    return 100.0 * (slow_top - fast_bottom) / boundary


def overlap_min_pct(curves):
    """Smallest overlap between adjacent bands; curves[band] holds one band's frequencies,
    band 0 the fastest."""
    if len(curves) < 2:
        raise RingError("two or more bands are needed for an overlap")
    return min(overlap_pct(curves[band + 1], curves[band]) for band in range(len(curves) - 1))


def band_step_max_pct(curves):
    """Largest ratio between the mean frequencies of adjacent bands, less one, in %."""
    if len(curves) < 2:
        raise RingError("two or more bands are needed for a step")
    means = [_curve(curve).mean() for curve in curves]
    steps = []
    for faster, slower in zip(means[:-1], means[1:]):
        if slower >= faster:
            raise RingError("the bands are swapped: the slower band runs faster on average")
        steps.append(100.0 * (faster / slower - 1))
    return max(steps)


def local_kvco(vtune, frequencies):
    """|df/dvtune| at the midpoints of the tuning points, in Hz/V."""
    vtune = np.asarray(vtune, dtype=float)
    values = _curve(frequencies)
    if vtune.shape != values.shape:
        raise RingError("vtune and frequency lists differ in length")
    step = np.diff(vtune)
    if np.any(step <= 0):
        raise RingError("vtune points must increase")
    return np.abs(np.diff(values) / step)


def kvco_ratio(vtune, frequencies):
    """Largest over smallest local |KVCO| over the window of one band."""
    slopes = local_kvco(vtune, frequencies)
    if slopes.min() <= 0:
        raise RingError("the band does not tune over part of the window")
    return float(slopes.max() / slopes.min())


def pushing(supplies, frequencies):
    """df/dvdd (Hz/V) from two runs at different supplies, with its sign."""
    supplies = np.asarray(supplies, dtype=float)
    values = np.asarray(frequencies, dtype=float)
    if supplies.shape != (2,) or values.shape != (2,):
        raise RingError("supply pushing needs exactly two supplies and two frequencies")
    if not np.all(np.isfinite(supplies)) or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise RingError("supply pushing needs finite supplies and positive frequencies")
    if supplies[1] == supplies[0]:
        raise RingError("the two supplies are equal")
    return float((values[1] - values[0]) / (supplies[1] - supplies[0]))


# Waveform figures

def duty_cycle_pct(time, value, level, start=0.0):
    """High time over period of a clock, in %, averaged over the whole cycles after start, each cycle
    from one rising edge to the next."""
    rises = measure.crossings(time, value, level, "rise")
    falls = measure.crossings(time, value, level, "fall")
    rises = rises[rises >= start]
    if rises.size < 2:
        raise measure.MeasurementError(f"only {rises.size} rising edges after {start:.4g} s: no whole cycle")
    high = []
    for begin, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise measure.MeasurementError(f"{inside.size} falling edges in the cycle from {begin:.5g} s")
        high.append((inside[0] - begin) / (end - begin))
    return 100.0 * float(np.mean(high))


def cycle_figures(time, value, settle, current=None, cycles=3):
    """Frequency of a ring node over whole cycles after settle (s), and the mean of current over the
    same cycles. Fewer than cycles whole cycles raise.

    The threshold is the middle of the swing seen after settling, because the ring swings to its own
    lowered supply, not to vdd.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.shape != value.shape:
        raise measure.MeasurementError("too few samples for a ring cycle")
    late = time >= settle
    if np.count_nonzero(late) < 10:
        raise measure.MeasurementError(f"too few samples after {settle:.4g} s")
    swing = value[late].max() - value[late].min()
    if swing < 0.1:
        raise measure.MeasurementError(f"ph0 swings {swing:.3f} V after settling: no oscillation")
    level = 0.5 * (value[late].max() + value[late].min())
    edges = measure.crossings(time[late], value[late], level, "rise")
    if edges.size < cycles + 1:
        raise measure.MeasurementError(f"only {edges.size} rising edges after settling, {cycles} cycles needed")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    if current is None:
        return frequency, None
    current = np.asarray(current, dtype=float)
    window = (time >= edges[0]) & (time <= edges[-1])
    return frequency, float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


# Decks

def band_sources(band):
    if not 0 <= band <= 15:
        raise RingError(f"band {band} is outside 0 to 15")
    return "\n".join(f"Vband{bit} band{bit} 0 {{{'vdd' if (band >> bit) & 1 else 0}}}" for bit in range(4))


def ring_with_buffers(supply="vdd", ring_supply=None):
    """The ring, its eight lane buffers, each lane's load plus route and the divider load on out4.

    Lane buffer k compares ph(k) with ph(k+4). out4 of every phase carries the gates of the prescaler's
    and div8's clocks as MOS capacitors, as the dummy loads of jonspan_core do on the phases that do not
    clock the dividers. ring_supply, when given, feeds the ring alone so that its current can be read.
    """
    ring_supply = ring_supply or supply
    # A tera-ohm from every node to ground: the header's fixed stack runs at low density, and one of sixteen
    # mismatch draws at ss found no operating point without it (phases bench, seed 6)
    lines = [SHUNT, HEADER_BIAS,
             f"Xring vtune vhdr band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {ring_supply} 0 ring_vco"]
    for phase in range(8):
        outs = " ".join(f"lane{lane}_ph{phase}" for lane in range(4))
        lines.append(f"Xbuffer{phase} ph{phase} ph{(phase + 4) % 8} {outs} div_ph{phase} {supply} 0 lane_buffer")
        for lane in range(4):
            lines.append(f"Clane{lane}_ph{phase} lane{lane}_ph{phase} 0 {{lane_load+wire_cap*wire_scale}}")
        lines.append(f"Ndivn_ph{phase} 0 div_ph{phase} 0 0 nmos_lvt nfin={DIVIDER_LOAD_FINS[0]}")
        lines.append(f"Ndivp_ph{phase} {supply} div_ph{phase} {supply} {supply} pmos_lvt nfin={DIVIDER_LOAD_FINS[1]}")
        lines.append(f"Cdiv_ph{phase} div_ph{phase} 0 {{wire_cap*wire_scale}}")
    return "\n".join(lines)


def running_state(level="0.5"):
    """An .ic that places the ring just after a rising edge of ph0, so that it runs from the start."""
    high = {0, 5, 6, 7}
    return ".ic " + " ".join(f"v(ph{k})={level if k in high else 0}" for k in range(8))


SUPPLIES = "Vsupply vdd 0 {vdd}\nVring vdd_ring 0 {vdd}"

SHUNT = ".options rshunt=1e12"

# The header's bias leg takes its gate from the clamp ladder's top tap, 0.95 vref, as the core wires it
HEADER_BIAS = f"Vhdr vhdr 0 {{{CLAMP_FRACTIONS[2]}*vref}}"


def _ended(log, count):
    reached = [float(value) for value in _REACHED.findall(log)]
    if len(reached) != count:
        raise SimulationError(f"{len(reached)} of {count} runs printed their stop time")
    return reached


_REACHED = re.compile(r"^\s*stop_reached\s*=\s*(\S+)", re.M)


# Run sizing from a measured period

def run_plan(fast_period, slow_period):
    """Step, start of the measured window and stop time for a run whose cycles last fast_period to
    slow_period (s): 50 steps in the fastest cycle and 10 ps at most, one settling cycle and
    MEASURE_CYCLES whole cycles of the slowest, with 5% to spare."""
    periods = np.array([fast_period, slow_period], dtype=float)
    if not np.all(np.isfinite(periods)) or np.any(periods <= 0):
        raise RingError("run sizing needs two positive, finite periods")
    if fast_period > slow_period:
        raise RingError("the fast period is longer than the slow one")
    step = min(MAX_STEP, fast_period / STEPS_PER_CYCLE)
    settle = SETTLE_CYCLES * slow_period * 1.05
    stop = settle + (MEASURE_CYCLES + 1) * slow_period * 1.05
    return step, settle, stop


def probe_step(band):
    """Step of one band's probe: PROBE_STEP in band 0, longer by the bank's design ratio in each slower band,
    MAX_STEP at most."""
    if band not in BANDS:
        raise RingError(f"band {band} is outside 0 to 15")
    return min(MAX_STEP, PROBE_STEP * BAND_RATIO ** band)


def probe_deck(band, vtune_points, length, prefix):
    lines = [SUPPLIES, f"Vtune vtune 0 {VMID}", band_sources(band), ring_with_buffers(ring_supply="vdd_ring"),
             running_state(), ".options method=trap", ".control"]
    for index, value in enumerate(vtune_points):
        lines += [f"alter vtune dc={value:.4f}", f"tran {probe_step(band):.4g} {length:.4g}",
                  f"wrdata {prefix}_{index}.txt v(ph0)",
                  "let stop_reached = time[length(time)-1]", "print stop_reached", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def probe_periods(session, band, vtune_points=(VTUNE_WINDOW[0], VTUNE_WINDOW[1])):
    """Shortest and longest period (s) of ph0 in one band over vtune_points, from short coarse runs.

    A run that shows too few edges is repeated at twice the length, PROBE_DOUBLINGS times at most.
    """
    length = PROBE_LENGTH
    name = f"probe{band:02d}"
    for _ in range(PROBE_DOUBLINGS + 1):
        log = session.run(name, probe_deck(band, vtune_points, length, name))
        reached = _ended(log, len(vtune_points))
        if min(reached) < 0.999 * length:
            raise SimulationError(f"{name}: a probe run stopped before {length:.3g} s")
        periods = []
        for index in range(len(vtune_points)):
            (time, phase0), = read_table(session.path(f"{name}_{index}.txt"))
            try:
                frequency, _ = cycle_figures(time, phase0, 0.2 * length, cycles=PROBE_EDGES - 1)
            except measure.MeasurementError:
                break
            periods.append(1.0 / frequency)
        if len(periods) == len(vtune_points):
            return min(periods), max(periods)
        length *= 2
    raise measure.MeasurementError(f"{name}: fewer than {PROBE_EDGES} edges in {length / 2:.3g} s of probe")


def band_deck(band, vtune_points, step, stop, prefix):
    lines = [SUPPLIES, f"Vtune vtune 0 {VMID}", band_sources(band), ring_with_buffers(ring_supply="vdd_ring"),
             running_state(), ".options method=trap", ".control"]
    for index, value in enumerate(vtune_points):
        lines += [f"alter vtune dc={value:.4f}",
                  f"tran {step:.4g} {stop:.4g}",
                  f"wrdata {prefix}_{index}.txt v(ph0) i(vring) v(lane0_ph0) v(lane0_ph4)",
                  "let stop_reached = time[length(time)-1]",
                  "print stop_reached",
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def band_points(session, band, vtune_points=VTUNE_POINTS, periods=None):
    """Frequency (Hz), ring supply current (A) and lane duty cycles (%, lane 0 of ph0 and ph4) of one
    band at each vtune, the ring loaded by its buffers, lanes and divider load.

    periods (fastest, slowest, s) size the run; without them a probe measures the band first. A run
    that holds too few whole cycles is repeated at twice the length, PROBE_DOUBLINGS times at most.
    """
    if periods is None:
        ends = sorted(set(vtune_points))
        periods = probe_periods(session, band, (ends[0], ends[-1]) if len(ends) > 1 else ends)
    step, settle, stop = run_plan(*periods)
    name = f"band{band:02d}"
    for _ in range(PROBE_DOUBLINGS + 1):
        log = session.run(name, band_deck(band, vtune_points, step, stop, name))
        reached = _ended(log, len(vtune_points))
        if min(reached) < 0.999 * stop:
            raise SimulationError(f"{name}: a run stopped before {stop:.3g} s")
        try:
            return [_band_point(session, f"{name}_{index}.txt", settle) for index in range(len(vtune_points))]
        except measure.MeasurementError as error:
            short = error
        stop = settle + 2 * (stop - settle)
    raise short


def _band_point(session, waves, settle):
    (time, phase0), (_, current), (_, lane0), (_, lane4) = read_table(session.path(waves))
    frequency, mean = cycle_figures(time, phase0, settle, -current, cycles=int(MEASURE_CYCLES))
    level = 0.5 * session.corner.vdd
    duties = (duty_cycle_pct(time, lane0, level, settle), duty_cycle_pct(time, lane4, level, settle))
    return frequency, mean, duties


def ring_frequency(session, band, vtune_points=VTUNE_POINTS, with_current=False):
    """Frequencies (Hz) of ph0 in one band at each vtune. With with_current, the ring's own mean supply
    current (A) is returned beside each frequency."""
    points = band_points(session, band, vtune_points)
    if with_current:
        return [(frequency, current) for frequency, current, _ in points]
    return [frequency for frequency, _, _ in points]


def tune_on_supply(vtune, supply="vdd"):
    """vtune held below the supply, as the filter's capacitors returned to vdd hold it when vdd moves."""
    return f"Vtune {supply} vtune {{vdd-{vtune:.5f}}}"


def lock_deck(band, vtune, supplies, step, stop, prefix):
    high_bits = [bit for bit in range(4) if (band >> bit) & 1]
    lines = [SUPPLIES, tune_on_supply(vtune), band_sources(band), ring_with_buffers(ring_supply="vdd_ring"),
             running_state(), ".options method=trap", ".control"]
    for index, supply in enumerate(supplies):
        sources = ["vsupply", "vring"] + [f"vband{bit}" for bit in high_bits]
        lines += [f"alter {source} dc={supply:.5f}" for source in sources]
        lines += [f"tran {step:.4g} {stop:.4g}", f"wrdata {prefix}_{index}.txt v(ph0) i(vring)",
                  "let stop_reached = time[length(time)-1]", "print stop_reached", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def lock_figures(session, band, vtune, frequency):
    """Frequency (Hz) and ring supply current (A) at one band and vtune, and the supply pushing df/dvdd
    (Hz/V) from runs at vdd -/+ PUSHING_STEP; frequency (Hz) sizes the runs."""
    vdd = session.corner.vdd
    supplies = (vdd - PUSHING_STEP, vdd, vdd + PUSHING_STEP)
    step, settle, stop = run_plan(0.8 / frequency, 1.2 / frequency)
    log = session.run("lock", lock_deck(band, vtune, supplies, step, stop, "lock"))
    if min(_ended(log, len(supplies))) < 0.999 * stop:
        raise SimulationError(f"lock: a run stopped before {stop:.3g} s")
    frequencies, currents = [], []
    for index in range(len(supplies)):
        (time, phase0), (_, current) = read_table(session.path(f"lock_{index}.txt"))
        measured, mean = cycle_figures(time, phase0, settle, -current, cycles=int(MEASURE_CYCLES))
        frequencies.append(measured)
        currents.append(mean)
    return frequencies[1], currents[1], pushing((supplies[0], supplies[2]), (frequencies[0], frequencies[2]))


# The header's bias at its operating point

# The fixed fingers' gate sits behind an RC of about 160 ns, returned to vdd, so a run from uic starts it at vdd
# with the fixed fingers off. Runs from uic hold these nodes at the operating point instead.
HEADER_BIAS_NODES = ("vfix", "ihdr", "diode1", "diode2")


def header_bias_point(session, band, vtune, name="header_bias", vhdr=None):
    """{node: voltage} of the header's bias inside ring_vco at the operating point of the loaded ring at band and
    vtune, with vhdr at its own value (V) where given. The bias hangs on vdd and vhdr alone, so the ring's own
    state does not move it."""
    prints = " ".join(f"v(xring.{node})[0]" for node in HEADER_BIAS_NODES)
    netlist = ring_with_buffers(ring_supply="vdd_ring")
    if vhdr is not None:
        netlist = netlist.replace(HEADER_BIAS, f"Vhdr vhdr 0 {vhdr:.6f}")
    body = "\n".join([SUPPLIES, f"Vtune vtune 0 {vtune:.5f}", band_sources(band),
                      netlist, running_state(), ".options method=trap", ".control",
                      "tran 1p 2p", f"print {prints}", ".endc"])
    log = session.run(name, body)
    found = {}
    for node in HEADER_BIAS_NODES:
        match = re.search(rf"^\s*v\(xring\.{node}\)\[0\]\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SimulationError(f"{name}: no operating point for {node} in the log")
        found[node] = float(match.group(1))
    return found


def header_ic(point, instance="xring"):
    """An .ic for the header's bias nodes inside instance at the operating point found."""
    return ".ic " + " ".join(f"v({instance}.{node})={value:.6f}" for node, value in point.items())


# Start-up and the header's gate load

def latched_state(first, level="0.5"):
    """An .ic with both nodes of each stage equal and the stages alternating, starting at first (0 or 1).

    The ring is symmetric between its two chains, so the simulator has nothing but rounding to leave this
    state with; it leaves only if the cross-coupled pairs make the state unstable.
    """
    pairs = [("ph0", "ph4"), ("ph5", "ph1"), ("ph2", "ph6"), ("ph7", "ph3")]
    values = []
    for stage, pair in enumerate(pairs):
        high = (stage + first) % 2
        values += [f"v({node})={level if high else 0}" for node in pair]
    return ".ic " + " ".join(values)


# Rounding is the only seed that takes the ring out of a latched state, and the first ring's pairs split
# about 3.3 ns after release at ss, so the measured window opens at 5 ns.
STARTUP_WINDOW = 5e-9
STARTUP_MODES = ("rest", "ramp", "latched0", "latched1")
COLD_MODES = ("rest", "ramp")

# From rest the fixed fingers' gate starts at vdd, since its RC returns to vdd, and the ring runs on the
# tuned fingers alone until the RC settles (about 1 us), so a cold start's window holds three settled periods
# for each cycle measured.
COLD_SLOWDOWN = 3.0


def startup_plan(period, mode="latched0"):
    """Step, start of the measured window and stop of a start-up run of a ring of period (s)."""
    step, _, _ = run_plan(period / 1.2, period)
    slow = period * (COLD_SLOWDOWN if mode in COLD_MODES else 1.0)
    return step, STARTUP_WINDOW, STARTUP_WINDOW + (MEASURE_CYCLES + 1) * slow * 1.2


def startup_deck(mode, period, band=START_BAND, vtune=VMID):
    """'rest': every node at 0 V and vdd switched on within 10 ps; 'ramp': vdd ramped over 1 ns from 0 V;
    'latched0' or 'latched1': a latched state at full supply."""
    step, _, stop = startup_plan(period, mode)
    if mode in ("rest", "ramp"):
        rise = "10p" if mode == "rest" else "1n"
        supply = f"Vsupply vdd 0 pwl(0 0 {rise} {{vdd}})"
        start, analysis = "", f"tran {step:.4g} {stop:.4g} uic"
    elif mode in ("latched0", "latched1"):
        supply = "Vsupply vdd 0 {vdd}"
        start, analysis = latched_state(int(mode[-1])), f"tran {step:.4g} {stop:.4g}"
    else:
        raise RingError(f"unknown start-up mode {mode!r}")
    # band bits tied to the ramped supply, so that nothing is driven before vdd is
    codes = " ".join("vdd" if (band >> bit) & 1 else "0" for bit in range(4))
    netlist = ring_with_buffers().replace("Xring vtune vhdr band0 band1 band2 band3", f"Xring vtune vhdr {codes}")
    return "\n".join([supply, f"Vtune vtune 0 {vtune}", netlist, start, ".options method=trap", ".control",
                      analysis, f"wrdata startup_{mode}.txt v(ph0) v(ph4)",
                      "let stop_reached = time[length(time)-1]", "print stop_reached", ".endc"])


def startup_frequency(session, mode, period, band=START_BAND, vtune=VMID):
    """Frequency of ph0 over the cycles after STARTUP_WINDOW of a start-up run; raises MeasurementError
    if it does not run by then."""
    _, window, stop = startup_plan(period, mode)
    session.run(f"startup_{mode}", startup_deck(mode, period, band, vtune), stop_time=stop)
    (time, phase0), _ = read_table(session.path(f"startup_{mode}.txt"))
    frequency, _ = cycle_figures(time, phase0, window)
    return frequency


def header_gate_capacitance(session, band=START_BAND, vtune=VMID, frequency=1e8, name="header_cap"):
    """Small-signal capacitance into the vtune pin (F) at the ring's DC operating point, from the run named
    name."""
    body = "\n".join(["Vsupply vdd 0 {vdd}", f"Vtune vtune 0 dc {vtune} ac 1", band_sources(band), ring_with_buffers(),
                      ".control", f"ac lin 1 {frequency:g} {frequency:g}",
                      f"print imag(i(vtune))/(2*3.141592653589793*{frequency:g})", ".endc"])
    log = session.run(name, body)
    found = re.findall(r"^\s*imag\(i\(vtune\)\)\S*\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SimulationError(f"{name}: no capacitance in the log")
    return abs(float(found[-1]))
