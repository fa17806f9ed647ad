"""Output phase and deterministic jitter from a tone on the supply, through the ring's pushing and the loop."""

import math
from dataclasses import dataclass

import numpy as np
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


def edge_shift(pushing, amplitude, frequency, output_frequency, loop=None):
    """Time displacement of the output's edges (s) as a phasor, positive where the edges come late.

    A phase lead moves an edge earlier, so the shift is -theta / (2pi f_out).
    """
    output_frequency = _positive(output_frequency, "output frequency")
    return -output_phase(pushing, amplitude, frequency, loop) / (2 * math.pi * output_frequency)


def jitter_pp(pushing, amplitude, frequency, output_frequency, loop=None):
    """Deterministic jitter peak to peak at the lanes (s): 2 |theta| / (2pi f_out)."""
    return 2 * abs(edge_shift(pushing, amplitude, frequency, output_frequency, loop))


def jitter_table(pushing, amplitude, frequencies, output_frequency, loop):
    """{fm: (closed loop, open loop)} deterministic jitter peak to peak (s) at each tone frequency."""
    frequencies = list(frequencies)
    if not frequencies:
        raise SupplyError("no tone frequency")
    return {fm: (jitter_pp(pushing, amplitude, fm, output_frequency, loop),
                 jitter_pp(pushing, amplitude, fm, output_frequency))
            for fm in frequencies}



def worst_tone(pushing, amplitude, output_frequency, loop, low=1e6, high=1e9, points=301):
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
        return jitter_pp(pushing, amplitude, math.exp(log_f), output_frequency, loop)

    grid = np.linspace(math.log(low), math.log(high), points)
    values = [pp(value) for value in grid]
    peak = int(np.argmax(values))
    left, right = grid[max(peak - 1, 0)], grid[min(peak + 1, points - 1)]
    found = minimize_scalar(lambda value: -pp(value), bounds=(left, right), method="bounded",
                            options=dict(xatol=1e-6))
    best = found.x if -found.fun >= values[peak] else grid[peak]
    return math.exp(best), pp(best)
