"""Ring oscillator decks and the band arithmetic of the ring bench."""

import re

import numpy as np

from jonspan import measure
from jonspan.spice import SimulationError, read_table

BANDS = range(16)
VTUNE_WINDOW = (0.15, 0.35)
VTUNE_POINTS = (0.15, 0.20, 0.25, 0.30, 0.35)

# Rough band-0 frequency at vtune = 0.25 V and corner factors, used only to pick the step and run length.
# ss is set for the slow bands, which lose more there because the bank capacitors grow by 20%.
BAND0_ESTIMATE_HZ = 5.2e9
BAND_RATIO = 1.094
CORNER_SPEED = {"tt": 1.0, "ss": 0.62, "ff": 1.35}

# Gate fins of the prescaler's and div8's clock inputs (n, p), the load on out4 in the core
DIVIDER_LOAD_FINS = (16, 13)
STEPS_PER_CYCLE = 50
# Steps of 21 ps (ss, band 15) failed with a time step too small on the ring supply, so the step is capped.
MAX_STEP = 10e-12
SETTLE_CYCLES = 1.0
MEASURE_CYCLES = 3.5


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


def kvco_at(vtune, frequencies, target):
    """Local KVCO (Hz/V, with its sign) and vtune where a band crosses target, by linear interpolation."""
    vtune = np.asarray(vtune, dtype=float)
    values = _curve(frequencies)
    for k in range(values.size - 1):
        low, high = sorted((values[k], values[k + 1]))
        if low <= target <= high:
            slope = (values[k + 1] - values[k]) / (vtune[k + 1] - vtune[k])
            return slope, vtune[k] + (target - values[k]) / slope
    raise RingError(f"the band does not reach {target:.4g} Hz")


# Decks

def band_sources(band):
    if not 0 <= band <= 15:
        raise RingError(f"band {band} is outside 0 to 15")
    return "\n".join(f"Vband{bit} band{bit} 0 {{{'vdd' if (band >> bit) & 1 else 0}}}" for bit in range(4))


def ring_with_buffers(supply="vdd"):
    """The ring, its eight lane buffers, each lane's load plus route and the divider load on out4.

    out4 of every phase carries the gates of the prescaler's and div8's clocks as MOS capacitors, as the
    dummy loads of jonspan_core do on the phases that do not clock the dividers.
    """
    lines = [f"Xring vtune band0 band1 band2 band3 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 {supply} 0 ring_vco"]
    for phase in range(8):
        outs = " ".join(f"lane{lane}_ph{phase}" for lane in range(4))
        lines.append(f"Xbuffer{phase} ph{phase} {outs} div_ph{phase} {supply} 0 lane_buffer")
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


# Doubled wire loads slow the ring by about 20% (ring and divider benches, tt and ss)
WIRE_SLOWDOWN = 0.25


def estimate_hz(band, process="tt", wire_scale=1.0):
    return CORNER_SPEED.get(process, 1.0) * BAND0_ESTIMATE_HZ / BAND_RATIO ** band / (1 + WIRE_SLOWDOWN * (wire_scale - 1))


def run_plan(band, process="tt", wire_scale=1.0):
    """Step and stop time for a band: 50 steps a cycle at its fastest and 10 ps at most, enough cycles at
    its slowest."""
    estimate = estimate_hz(band, process, wire_scale)
    step = min(MAX_STEP, 1.0 / (STEPS_PER_CYCLE * 1.15 * estimate))
    settle = SETTLE_CYCLES / (0.9 * estimate)
    stop = settle + (MEASURE_CYCLES + 1) / (0.9 * estimate)
    return step, settle, stop


_REACHED = re.compile(r"^\s*stop_reached\s*=\s*(\S+)", re.M)


def band_deck(band, vtune_points, step, stop, prefix):
    lines = ["Vsupply vdd 0 {vdd}", "Vtune vtune 0 0.25", band_sources(band), ring_with_buffers(), running_state(),
             ".options method=trap", ".control"]
    for index, value in enumerate(vtune_points):
        lines += [f"alter vtune dc={value:.4f}",
                  f"tran {step:.4g} {stop:.4g}",
                  f"wrdata {prefix}_{index}.txt v(ph0) i(vsupply)",
                  "let stop_reached = time[length(time)-1]",
                  "print stop_reached",
                  "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def ring_frequency(session, band, vtune_points=VTUNE_POINTS, with_current=False):
    """Frequencies (Hz) of ph0 in one band at each vtune, ring loaded by its buffers, lanes and divider load.

    One ngspice run holds every vtune point. With with_current, the mean supply current (A, ring and
    buffers together) over the measured cycles is returned beside each frequency.
    """
    step, settle, stop = run_plan(band, session.corner.process, session.corner.params.get("wire_scale", 1.0))
    name = f"band{band:02d}"
    log = session.run(name, band_deck(band, vtune_points, step, stop, name))
    reached = [float(value) for value in _REACHED.findall(log)]
    if len(reached) != len(vtune_points) or min(reached) < 0.999 * stop:
        raise SimulationError(f"{name}: {len(reached)} of {len(vtune_points)} runs reached {stop:.3g} s")
    frequencies, currents = [], []
    for index in range(len(vtune_points)):
        (time, phase0), (_, supply) = read_table(session.path(f"{name}_{index}.txt"))
        frequency, current = cycle_figures(time, phase0, settle, -supply)
        frequencies.append(frequency)
        currents.append(current)
    if with_current:
        return list(zip(frequencies, currents))
    return frequencies


def cycle_figures(time, value, settle, current=None):
    """Frequency of a ring node over whole cycles after settle (s), and the mean of current over the
    same cycles.

    The threshold is the middle of the swing seen after settling, because the ring swings to its own
    lowered supply, not to vdd.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 10 or time.shape != value.shape:
        raise measure.MeasurementError("too few samples for a ring cycle")
    late = time >= settle
    swing = value[late].max() - value[late].min()
    if swing < 0.1:
        raise measure.MeasurementError(f"ph0 swings {swing:.3f} V after settling: no oscillation")
    level = 0.5 * (value[late].max() + value[late].min())
    edges = measure.crossings(time[late], value[late], level, "rise")
    if edges.size < 4:
        raise measure.MeasurementError(f"only {edges.size} rising edges after settling: no oscillation")
    frequency = (edges.size - 1) / (edges[-1] - edges[0])
    if current is None:
        return frequency, None
    current = np.asarray(current, dtype=float)
    window = (time >= edges[0]) & (time <= edges[-1])
    return frequency, float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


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


def startup_plan(band, process="tt"):
    """Step, start of the measured window and stop of a start-up run: 5 ns to start, then five cycles.

    Rounding is the only seed that takes the ring out of a latched state, and at ss the pairs split about
    3.3 ns after release, so the window opens at 5 ns.
    """
    step, _, _ = run_plan(band, process)
    window = (MEASURE_CYCLES + 1) / (0.9 * estimate_hz(band, process))
    return step, 5e-9, 5e-9 + window


def startup_deck(mode, band=8, vtune=0.25, process="tt"):
    """'rest': every node at 0 and vdd ramped over 1 ns; 'latched0' or 'latched1': a latched state."""
    step, _, stop = startup_plan(band, process)
    if mode == "rest":
        supply = "Vsupply vdd 0 pwl(0 0 1n {vdd})"
        start, analysis = "", f"tran {step:.4g} {stop:.4g} uic"
    elif mode in ("latched0", "latched1"):
        supply = "Vsupply vdd 0 {vdd}"
        start, analysis = latched_state(int(mode[-1])), f"tran {step:.4g} {stop:.4g}"
    else:
        raise RingError(f"unknown start-up mode {mode!r}")
    # band bits tied to the ramped supply, so that nothing is driven before vdd is
    codes = " ".join("vdd" if (band >> bit) & 1 else "0" for bit in range(4))
    netlist = ring_with_buffers().replace("Xring vtune band0 band1 band2 band3", f"Xring vtune {codes}")
    return "\n".join([supply, f"Vtune vtune 0 {vtune}", netlist, start, ".options method=trap", ".control",
                      analysis, f"wrdata startup_{mode}.txt v(ph0) v(ph4)",
                      "let stop_reached = time[length(time)-1]", "print stop_reached", ".endc"])


def startup_frequency(session, mode, band=8, vtune=0.25):
    """Frequency of ph0 over the cycles after the first 5 ns of a start-up run; raises MeasurementError if
    it does not run by then."""
    _, window, stop = startup_plan(band, session.corner.process)
    session.run(f"startup_{mode}", startup_deck(mode, band, vtune, session.corner.process), stop_time=stop)
    (time, phase0), _ = read_table(session.path(f"startup_{mode}.txt"))
    frequency, _ = cycle_figures(time, phase0, window)
    return frequency


def header_gate_capacitance(session, band=8, vtune=0.25, frequency=1e8):
    """Small-signal capacitance into the vtune pin (F) at the ring's DC operating point."""
    body = "\n".join(["Vsupply vdd 0 {vdd}", f"Vtune vtune 0 dc {vtune} ac 1", band_sources(band), ring_with_buffers(),
                      ".control", f"ac lin 1 {frequency:g} {frequency:g}",
                      f"print imag(i(vtune))/(2*3.141592653589793*{frequency:g})", ".endc"])
    log = session.run("header_cap", body)
    found = re.findall(r"^\s*imag\(i\(vtune\)\)\S*\s*=\s*(\S+)", log, re.M)
    if not found:
        raise SimulationError("header_cap: no capacitance in the log")
    return abs(float(found[-1]))
