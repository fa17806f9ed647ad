"""Passive loop filters by Banerjee's equations (PLL Performance, Simulation, and Design, 5th edition, chapters 38 and 39)."""

import math
import numbers
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.optimize import brentq

E24 = (1.0, 1.1, 1.2, 1.3, 1.5, 1.6, 1.8, 2.0, 2.2, 2.4, 2.7, 3.0,
       3.3, 3.6, 3.9, 4.3, 4.7, 5.1, 5.6, 6.2, 6.8, 7.5, 8.2, 9.1)
E12 = (1.0, 1.2, 1.5, 1.8, 2.2, 2.7, 3.3, 3.9, 4.7, 5.6, 6.8, 8.2)


def _real(value, name):
    """value as a float when it is a finite real number (a numpy scalar counts), else ValueError."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a real number, not {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, not {value}")
    return value


@dataclass(frozen=True)
class Loop:
    """Targets of a charge-pump loop. Icp in A, kvco in Hz/V (its magnitude), fc in Hz, phase margin in degrees."""
    icp: float
    kvco: float
    n: float
    fc: float
    phase_margin: float
    gamma: float = 1.0
    t31: float = 0.0

    def __post_init__(self):
        for name in ("icp", "kvco", "n", "fc", "gamma"):
            if not _real(getattr(self, name), name) > 0:
                raise ValueError(f"{name} must be positive, not {getattr(self, name)}")
        if not 0 < _real(self.phase_margin, "phase margin") < 90:
            raise ValueError(f"phase margin must lie between 0 and 90 degrees, not {self.phase_margin}")

        # At T31 = 1 the equations give C3 = 0 and an infinite R3, so the third-order range stops short of it
        if not 0 <= _real(self.t31, "T31") < 1:
            raise ValueError(f"T31 must lie from 0 up to but not including 1, not {self.t31}")


@dataclass(frozen=True)
class Filter:
    """C1 at the pump, R2 in series with C2, and R3 into C3 at the oscillator (R3 = 0, C3 = 0 for second order)."""
    c1: float
    c2: float
    r2: float
    c3: float = 0.0
    r3: float = 0.0

    def __post_init__(self):
        parts = {part.name: _real(getattr(self, part.name), part.name.upper()) for part in fields(self)}
        for name in ("c1", "c2", "r2"):
            if not parts[name] > 0:
                raise ValueError(f"{name.upper()} must be positive, not {parts[name]}")

        # a second-order filter leaves both C3 and R3 at exactly 0
        if (parts["c3"], parts["r3"]) != (0.0, 0.0) and not (parts["c3"] > 0 and parts["r3"] > 0):
            raise ValueError(f"C3 and R3 must both be positive, or both 0 for second order, "
                             f"not {self.c3} and {self.r3}")

    @property
    def third_order(self):
        return self.r3 > 0 and self.c3 > 0

    def impedance(self, s):
        """Vtune over the pump current."""
        s = np.asarray(s, dtype=complex)
        branch = self.r2 + 1 / (s * self.c2)
        admittance = s * self.c1 + 1 / branch
        if not self.third_order:
            return 1 / admittance
        tail = self.r3 + 1 / (s * self.c3)
        at_pump = 1 / (admittance + 1 / tail)
        return at_pump / (1 + s * self.r3 * self.c3)

    def capacitance(self):
        return self.c1 + self.c2 + self.c3

    def scaled(self, res_scale=1.0, cap_scale=1.0):
        return replace(self, c1=self.c1 * cap_scale, c2=self.c2 * cap_scale, c3=self.c3 * cap_scale,
                       r2=self.r2 * res_scale, r3=self.r3 * res_scale)


def _time_constants_second(loop):
    wc = 2 * math.pi * loop.fc
    tan_phi = math.tan(math.radians(loop.phase_margin))
    g = loop.gamma
    t1 = (math.sqrt(((1 + g) * tan_phi) ** 2 + 4 * g) - (1 + g) * tan_phi) / (2 * wc)
    t2 = g / (wc ** 2 * t1)
    return t1, t2, 0.0


def _time_constants_third(loop):
    wc = 2 * math.pi * loop.fc
    target = math.radians(loop.phase_margin)

    def margin(t1):
        t3 = loop.t31 * t1
        t2 = loop.gamma / (wc ** 2 * (t1 + t3))
        return math.atan(wc * t2) - math.atan(wc * t1) - math.atan(wc * t3) - target

    lower, upper = 1e-9 / wc, 1 / wc
    if not margin(lower) > 0:
        raise ValueError(f"no third-order design reaches {loop.phase_margin} degrees with gamma {loop.gamma} "
                         f"and T31 {loop.t31}")
    while margin(upper) > 0:
        upper *= 2
    t1 = brentq(margin, lower, upper, xtol=1e-16, rtol=1e-13)
    t3 = loop.t31 * t1
    return t1, loop.gamma / (wc ** 2 * (t1 + t3)), t3


def time_constants(loop):
    """T1, T2 and T3 of the filter (Eqs. 38.6, 38.7, 39.6, 39.8)."""
    return _time_constants_third(loop) if loop.t31 > 0 else _time_constants_second(loop)


def design(loop):
    """Parts for the loop's targets (Eqs. 38.8 to 38.11 and 39.13 to 39.24)."""
    wc = 2 * math.pi * loop.fc
    t1, t2, t3 = time_constants(loop)
    a0 = (loop.icp * loop.kvco / (wc ** 2 * loop.n)
          * math.sqrt((1 + (wc * t2) ** 2) / ((1 + (wc * t1) ** 2) * (1 + (wc * t3) ** 2))))
    if t3 == 0:
        c1 = a0 * t1 / t2
        c2 = a0 - c1
        return Filter(c1=c1, c2=c2, r2=t2 / c2)
    a1 = a0 * (t1 + t3)
    a2 = a0 * t1 * t3
    c1 = a2 / t2 ** 2 * (1 + math.sqrt(1 + t2 / a2 * (t2 * a0 - a1)))
    c3 = (-t2 ** 2 * c1 ** 2 + t2 * a1 * c1 - a2 * a0) / (t2 ** 2 * c1 - a2)
    c2 = a0 - c1 - c3
    return Filter(c1=c1, c2=c2, r2=t2 / c2, c3=c3, r3=a2 / (c1 * c3 * t2))


def nearest(value, series=E24):
    """The series value nearest to value in ratio."""
    value = _real(value, "value")
    if not value > 0:
        raise ValueError(f"only a positive value can be rounded, not {value}")
    decade = 10 ** math.floor(math.log10(value))
    candidates = [m * decade * scale for m in series for scale in (0.1, 1, 10)]
    return min(candidates, key=lambda c: abs(math.log(c / value)))


def rounded(parts, series=E24):
    """Every part at its nearest series value; C3 and R3 of a second-order filter stay 0."""
    values = {name: getattr(parts, name) for name in ("c1", "c2", "r2", "c3", "r3")}
    second_order = values["c3"] == 0 and values["r3"] == 0
    kept = {name: (0.0 if second_order and name in ("c3", "r3") else nearest(value, series))
            for name, value in values.items()}
    return Filter(**kept)


def open_loop(parts, icp, kvco, n, frequency, delay=0.0):
    """G(j2pi f) = Kpd Kvco Z / (N s), with an optional sampling delay (Kvco in Hz/V, so no 2pi appears).
    icp is the detector and pump's gain in lock, Kpd in A, which is the pump current for an ideal detector."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return icp * kvco * parts.impedance(s) / (n * s) * np.exp(-s * delay)


def crossover(parts, icp, kvco, n, delay=0.0, low=1.0, high=1e12):
    """Crossover frequency (Hz) and phase margin (degrees) of the actual parts, with icp the gain in lock (Kpd)."""
    for name, value in (("icp", icp), ("kvco", kvco), ("n", n)):
        if not _real(value, name) > 0:
            raise ValueError(f"{name} must be positive, not {value}")
    if not _real(delay, "delay") >= 0:
        raise ValueError(f"delay must not be negative, not {delay}")
    if not 0 < _real(low, "low") < _real(high, "high"):
        raise ValueError(f"the search limits must satisfy 0 < low < high, not {low} and {high}")

    def log_gain(log_f):
        return math.log(abs(open_loop(parts, icp, kvco, n, math.exp(log_f), delay)))

    if log_gain(math.log(low)) < 0 or log_gain(math.log(high)) > 0:
        raise ValueError("the open-loop gain does not cross 1 between the search limits")
    fc = math.exp(brentq(log_gain, math.log(low), math.log(high), xtol=1e-12))
    s = 2j * math.pi * fc
    phase = math.degrees(np.angle(parts.impedance(s))) - 90 - math.degrees(2 * math.pi * fc * delay)
    return fc, 180 + phase
