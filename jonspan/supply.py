"""Output phase and deterministic jitter from a tone on the supply, through the ring's pushing and the loop."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm
from scipy.optimize import minimize_scalar

from jonspan.filter import Filter, open_loop
from jonspan.filter import _real as real


class SupplyError(ValueError):
    pass


def _real(value, name):
    try:
        return real(value, name)
    except ValueError as error:
        raise SupplyError(str(error)) from None


def _positive(value, name):
    value = _real(value, name)
    if not value > 0:
        raise SupplyError(f"{name} must be positive, not {value}")
    return value


@dataclass(frozen=True)
class Loop:
    """The loop at its lock point: filter parts, the gain in lock Kpd (A), KVCO (Hz/V, either sign), N and fref (Hz)."""
    parts: Filter
    kpd: float
    kvco: float
    n: float
    fref: float

    def __post_init__(self):
        if not isinstance(self.parts, Filter):
            raise SupplyError(f"the loop needs filter parts, not {self.parts!r}")
        for name in ("kpd", "n", "fref"):
            _positive(getattr(self, name), name)
        if _real(self.kvco, "kvco") == 0:
            raise SupplyError("kvco must not be zero")

    def gain(self, frequency):
        """G(j2pi f) with the sampling delay of half a reference period, as crossover takes it."""
        return complex(open_loop(self.parts, self.kpd, abs(self.kvco), self.n, frequency, delay=0.5 / self.fref))

    def error_transfer(self, frequency):
        return 1 / (1 + self.gain(frequency))


def output_phase(pushing, amplitude, frequency, loop=None):
    """Output phase (rad) as a phasor for a supply of vdd + A sin(2pi fm t), so that theta(t) = Re(theta e^(j2pi fm t)).

    theta(s) = 2pi Kvdd A / s, times 1 / (1 + G(s)) in the loop, or alone with loop None (open loop).
    """
    pushing = _real(pushing, "pushing")
    amplitude = _positive(amplitude, "amplitude")
    frequency = _positive(frequency, "tone frequency")
    if loop is not None and not isinstance(loop, Loop):
        raise SupplyError(f"loop must be a supply.Loop or None, not {loop!r}")

    s = 2j * math.pi * frequency
    # A sin(wt) is the phasor -jA
    theta = 2 * math.pi * pushing * (-1j * amplitude) / s
    if loop is not None:
        theta *= loop.error_transfer(frequency)
    return complex(theta)


def edge_shift(pushing, amplitude, frequency, output_frequency, loop=None, delay=0.0):
    """Time displacement of the output's edges (s) as a phasor, positive where the edges come late.

    A phase lead moves an edge earlier, so the ring's part is -theta / (2pi f_out). delay is the lane buffers'
    delay sensitivity (s/V), which moves the edges with the supply itself rather than its integral. The
    dividers take their clock from a lane buffer, so the loop corrects both parts alike.
    """
    output_frequency = _positive(output_frequency, "output frequency")
    delay = _real(delay, "delay sensitivity")
    open_shift = -output_phase(pushing, amplitude, frequency) / (2 * math.pi * output_frequency)
    # A sin(wt) is the phasor -jA
    open_shift += delay * (-1j * _positive(amplitude, "amplitude"))
    if loop is not None:
        if not isinstance(loop, Loop):
            raise SupplyError(f"loop must be a supply.Loop or None, not {loop!r}")
        open_shift *= loop.error_transfer(_positive(frequency, "tone frequency"))
    return complex(open_shift)


def jitter_pp(pushing, amplitude, frequency, output_frequency, loop=None, delay=0.0):
    """Deterministic jitter peak to peak at the lanes (s): twice the edges' displacement."""
    return 2 * abs(edge_shift(pushing, amplitude, frequency, output_frequency, loop, delay))


def jitter_table(pushing, amplitude, frequencies, output_frequency, loop, delay=0.0):
    """{fm: (closed loop, open loop)} deterministic jitter peak to peak (s) at each tone frequency."""
    frequencies = list(frequencies)
    if not frequencies:
        raise SupplyError("no tone frequency")
    return {fm: (jitter_pp(pushing, amplitude, fm, output_frequency, loop, delay),
                 jitter_pp(pushing, amplitude, fm, output_frequency, delay=delay))
            for fm in frequencies}


def worst_tone(pushing, amplitude, output_frequency, loop, low=1e6, high=1e9, points=301, delay=0.0):
    """(fm, jitter peak to peak) of the tone between low and high that moves the lanes most in the loop.

    Near the loop's bandwidth the error transfer peaks above one, so the worst tone lies there rather than at
    the table's decades. A log sweep finds the peak, and a bounded search about it refines it.
    """
    low, high = _positive(low, "low"), _positive(high, "high")
    if not low < high or points < 3:
        raise SupplyError("the sweep needs low < high and at least three points")
    if not isinstance(loop, Loop):
        raise SupplyError(f"the worst tone needs a supply.Loop, not {loop!r}")

    def pp(log_f):
        return jitter_pp(pushing, amplitude, math.exp(log_f), output_frequency, loop, delay)

    grid = np.linspace(math.log(low), math.log(high), points)
    values = [pp(value) for value in grid]
    peak = int(np.argmax(values))
    left, right = grid[max(peak - 1, 0)], grid[min(peak + 1, points - 1)]
    found = minimize_scalar(lambda value: -pp(value), bounds=(left, right), method="bounded",
                            options=dict(xatol=1e-6))
    best = found.x if -found.fun >= values[peak] else grid[peak]
    return math.exp(best), pp(best)


# Supply step through the sampled loop

STEP_SUBSTEPS = 64
STEP_CYCLES = 500


def ramp_step(time, amplitude, edge):
    """A supply step of amplitude (V) that rises linearly over edge (s) from time zero."""
    return amplitude * np.clip(np.asarray(time, dtype=float) / edge, 0.0, 1.0)


def step_response(pushing, amplitude, edge, output_frequency, loop, delay=0.0, cycles=STEP_CYCLES,
                  substeps=STEP_SUBSTEPS):
    """(time, lane edge displacement) in s after a supply step at time zero, the loop closed.

    The detector acts once a reference cycle: at each ref edge the pump moves Kpd e into C1, e being the fb
    edge's displacement, and between edges the filter's state equations and the ring's phase run freely
    (exact for the filter, the supply held over each of substeps slices of a cycle). The ring moves the edges
    by -(|KVCO| u + Kvdd v) / f_out each second, u being the tuning deviation that speeds the ring, and the
    buffers by delay v at once. The first ref edge comes half a period after the step begins.
    """
    if not isinstance(loop, Loop):
        raise SupplyError(f"the step needs a supply.Loop, not {loop!r}")
    pushing = _real(pushing, "pushing")
    amplitude = _real(amplitude, "amplitude")
    edge = _positive(edge, "edge")
    output_frequency = _positive(output_frequency, "output frequency")
    delay = _real(delay, "delay sensitivity")
    if int(cycles) < 1 or int(substeps) < 2:
        raise SupplyError("the step needs at least one cycle and two slices a cycle")

    parts = loop.parts
    g2 = 1 / parts.r2
    g3 = 1 / parts.r3 if parts.third_order else 0.0
    c3 = parts.c3 if parts.third_order else None
    # state: u at C1, at C2, at the ring (vtune), and the ring's edge displacement (s); inputs: supply (V)
    a = np.zeros((4, 4))
    b = np.zeros(4)
    a[0, 0] = -(g2 + g3) / parts.c1
    a[0, 1] = g2 / parts.c1
    a[1, 0] = g2 / parts.c2
    a[1, 1] = -g2 / parts.c2
    if c3 is not None:
        a[0, 2] = g3 / parts.c1
        a[2, 0] = g3 / c3
        a[2, 2] = -g3 / c3
        tune = 2
    else:
        tune = 0
    a[3, tune] = -abs(loop.kvco) / output_frequency
    b[3] = -pushing / output_frequency

    period = 1 / loop.fref
    slice_ = period / int(substeps)
    augmented = np.zeros((5, 5))
    augmented[:4, :4] = a * slice_
    augmented[:4, 4] = b * slice_
    exponential = expm(augmented)
    transition, forced = exponential[:4, :4], exponential[:4, 4]

    state = np.zeros(4)
    times, shifts = [0.0], [0.0]
    for index in range(int(cycles) * int(substeps)):
        start = index * slice_
        if index and index % int(substeps) == int(substeps) // 2:
            fb = state[3] + delay * float(ramp_step(start, amplitude, edge))
            state[0] += loop.kpd * fb / parts.c1
        supply = float(ramp_step(start + 0.5 * slice_, amplitude, edge))
        state = transition @ state + forced * supply
        end = start + slice_
        times.append(end)
        shifts.append(state[3] + delay * float(ramp_step(end, amplitude, edge)))
    return np.array(times), np.array(shifts)


def step_excursion(pushing, amplitude, edge, output_frequency, loop, delay=0.0, **sizing):
    """(largest |displacement| of the lanes' edges in s, the time it comes) after a supply step."""
    times, shifts = step_response(pushing, amplitude, edge, output_frequency, loop, delay, **sizing)
    worst = int(np.argmax(np.abs(shifts)))
    return float(abs(shifts[worst])), float(times[worst])


# Pushing from a supply step on transistors

def _buffer_delays(ring_edges, lane_edges):
    """Delay from each lane edge's latest ring edge, which the lane buffer follows in phase."""
    index = np.searchsorted(ring_edges, lane_edges) - 1
    kept = index >= 0
    return lane_edges[kept] - ring_edges[index[kept]]


def _edges(values, what):
    values = np.sort(np.asarray(values, dtype=float))
    if values.ndim != 1 or not np.all(np.isfinite(values)):
        raise SupplyError(f"the {what} edges are not a list of finite times")
    return values


def step_figures(stepped, flat, step_start, edge, amplitude, wait):
    """(pushing in Hz/V, the lane buffers' delay sensitivity in s/V, the frequency in Hz) from the rising edges
    (ring node, lane output) of a run with a supply step of amplitude (V) that starts at step_start and rises
    over edge, against a twin run without it, once wait has passed after the edge.

    The twin takes out the drift that both runs share after their start, which is larger than the step's own
    frequency change once the header holds. Each stepped edge is paired with the twin's edge of the same
    count. The ring's edges then lag by -df/f of the time, and each lane edge's delay from its ring edge
    moves with the buffers' own speed.
    """
    amplitude = _real(amplitude, "step amplitude")
    if amplitude == 0:
        raise SupplyError("the step's amplitude is zero")
    settled = step_start + _positive(edge, "edge") + _real(wait, "wait")
    (ring_step, lane_step), (ring_flat, lane_flat) = [
        (_edges(ring, f"{name} ring"), _edges(lane, f"{name} lane")) for name, (ring, lane) in
        (("stepped", stepped), ("flat", flat))]

    count = min(ring_step.size, ring_flat.size)
    ring_step, ring_flat = ring_step[:count], ring_flat[:count]
    before = ring_flat < step_start
    after = ring_flat > settled
    if np.count_nonzero(before) < 4 or np.count_nonzero(after) < 4:
        raise SupplyError("fewer than 4 ring edges on a side of the step")
    period = float(np.mean(np.diff(ring_flat[after])))
    lag = ring_step - ring_flat
    if np.any(np.abs(lag) > 0.25 * period):
        raise SupplyError("a stepped edge lies over a quarter period from its twin: an edge is missed")
    if np.any(np.abs(lag[before]) > 1e-3 * period):
        raise SupplyError("the two runs differ before the step")
    slope = np.polyfit(ring_flat[after], lag[after], 1)[0]
    frequency = 1 / period
    pushing = -slope * frequency / amplitude

    delays = []
    for ring, lane in ((ring_step, lane_step), (ring_flat, lane_flat)):
        lane = lane[(lane > settled) & (lane < ring_flat[-1])]
        found = _buffer_delays(ring, lane)
        if found.size < 4:
            raise SupplyError("fewer than 4 lane edges after the step")
        if np.any(found > 0.5 * period):
            raise SupplyError("a lane edge lies over half a period from its ring edge: an edge is missed")
        delays.append(float(np.mean(found)))
    return pushing, (delays[0] - delays[1]) / amplitude, frequency
