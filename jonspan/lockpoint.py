"""One lock-point search for every bench: the logic's calibration on the corner's ring curves, then the lock
voltage, KVCO and pump currents there."""

import sys
from dataclasses import dataclass

import numpy as np

from jonspan import calibration, design, pump, ring
from jonspan.cputime import cpu_seconds

TRIM_CODES = range(16)


class LockPointError(ValueError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


class RingCurves:
    """Each band's tuning curve as a cubic about vmid through its points at VTUNE_POINTS.

    The curve is S-shaped, steepest near vmid, so a parabola through the five points misreads the slope by up
    to 4% (design notes, Ring slope from five points). With a session, a band is simulated the first time it
    is asked for; with frequencies, every band is given.
    """

    def __init__(self, session=None, frequencies=None, points=design.VTUNE_POINTS, center=design.VMID):
        if (session is None) == (frequencies is None):
            raise LockPointError("ring curves need either a session or measured frequencies")
        self.session = session
        self.points = np.asarray(points, dtype=float)
        self.center = center
        self.fits = {}
        self.measured = {}
        for band, values in (frequencies or {}).items():
            self._fit(band, values)

    def _fit(self, band, values):
        values = np.asarray(values, dtype=float)
        if values.shape != self.points.shape or not np.all(np.isfinite(values)) or np.any(values <= 0):
            raise LockPointError(f"band {band} needs {self.points.size} positive frequencies")
        self.measured[band] = values
        self.fits[band] = np.polyfit(self.points - self.center, values, min(3, values.size - 1))

    def fit(self, band):
        if band not in self.fits:
            if self.session is None:
                raise LockPointError(f"band {band} was not measured")
            self._fit(band, ring.ring_frequency(self.session, band, tuple(self.points)))
        return self.fits[band]

    def __call__(self, band, vtune):
        return float(np.polyval(self.fit(band), vtune - self.center))

    def slope(self, band, vtune):
        return float(np.polyval(np.polyder(self.fit(band)), vtune - self.center))

    def lock_voltage(self, band, target, reach=0.02):
        """The vtune inside the measured points (or within reach of them) where the band runs at target."""
        low, high = self.points.min() - reach, self.points.max() + reach
        shifted = np.array(self.fit(band), dtype=float)
        shifted[-1] -= target
        roots = np.roots(shifted)
        inside = sorted((r.real + self.center for r in roots
                         if abs(r.imag) < 1e-9 and low <= r.real + self.center <= high),
                        key=lambda v: abs(v - self.center))
        return inside[0] if inside else None

    def coefficients(self, band, about):
        """(k2, k1, f0) of the curve's second-order expansion about the voltage about."""
        fit = np.poly1d(self.fit(band))
        shift = about - self.center
        return float(fit.deriv(2)(shift)) / 2, float(fit.deriv(1)(shift)), float(fit(shift))


def design_clamp():
    """The clamp taps that the logic assumes: vlo, vmid and vhi of the tuning window."""
    return (design.VTUNE_WINDOW[0], design.VMID, design.VTUNE_WINDOW[1])


@dataclass
class LockPoint:
    """What a bench needs at one corner's lock point. kvco is the signed slope at vlock (Hz/V); currents
    holds (up, dn) at each trim code at vlock."""
    n: int
    fref: float
    band: int
    trim: int
    clamp: tuple
    vlock: float
    kvco: float
    fit: tuple
    header: float
    currents: dict
    calibration: calibration.Calibration

    @property
    def icp(self):
        """Mean of up and dn at each measured code (A)."""
        return {code: 0.5 * sum(pair) for code, pair in self.currents.items()}

    def ring_at(self, vtune):
        k2, k1, f0 = self.fit
        return f0 + k1 * (vtune - self.vlock) + k2 * (vtune - self.vlock) ** 2


@dataclass
class BandPoint:
    """The band that calibration keeps and the lock voltage and slope of its fitted curve."""
    band: int
    trim: int
    vlock: float
    kvco: float
    fit: tuple
    calibration: calibration.Calibration


def find(curves, n, fref, clamp):
    """Calibration on the curves with the clamp taps, then the chosen band's lock point at N fref."""
    target = n * fref
    result = calibration.calibrate(curves, n, fref, clamp)
    if result.failed:
        raise LockPointError(f"no band brackets {target / 1e9:.3f} GHz")
    vlock = curves.lock_voltage(result.band, target)
    if vlock is None:
        raise LockPointError(f"the fitted curve of band {result.band} does not reach {target / 1e9:.3f} GHz")
    return BandPoint(result.band, result.trim, vlock, curves.slope(result.band, vlock),
                     curves.coefficients(result.band, vlock), result)


def measure(session, n=design.LOCK_N, frequency=design.LOCK_HZ, curves=None, codes=TRIM_CODES):
    """Pump, clamp, calibration and the lock point at the session's corner.

    The calibration runs on the corner's measured clamp voltages and ring curves, and the lock voltage is
    where the chosen band's fitted curve reaches the target. The session needs the pump, bias, clamp and
    ring cells; a bench of the ring alone calls find() with the design clamp instead. The pump is measured at
    codes, and at the code that calibration picks.
    """
    fref = session.corner["fref"]
    if not np.isclose(n * fref, frequency, rtol=1e-9):
        raise LockPointError(f"N = {n} at {fref / 1e6:g} MHz does not give {frequency / 1e9:g} GHz")

    start = cpu_seconds()
    clamp_found = pump.clamp_voltages(session)
    clamp = (clamp_found["vlo"], clamp_found["vmid"], clamp_found["vhi"])
    log(f"clamp {clamp[0]:.4f} {clamp[1]:.4f} {clamp[2]:.4f} V, {cpu_seconds() - start:.0f} s CPU")

    start = cpu_seconds()
    found = find(curves or RingCurves(session), n, fref, clamp)
    header = ring.header_gate_capacitance(session, found.band, found.vlock)
    log(f"band {found.band}, trim {found.trim}, lock at {found.vlock:.4f} V with KVCO {found.kvco / 1e9:.3f} GHz/V, "
        f"ring runs {cpu_seconds() - start:.0f} s CPU")

    start = cpu_seconds()
    points = sorted({round(v, 4) for v in design.VTUNE_POINTS})
    codes = sorted(set(codes) | {found.trim})
    measured = pump.pump_currents(session, codes, points)
    currents = {code: tuple(float(np.interp(found.vlock, points, [measured[(code, v)][side] for v in points]))
                            for side in (0, 1))
                for code in codes}
    log(f"pump at {found.vlock:.4f} V, codes {codes}: " + ", ".join(
        f"up {currents[code][0] * 1e6:.3f} uA dn {currents[code][1] * 1e6:.3f} uA at {code}" for code in codes)
        + f", {cpu_seconds() - start:.0f} s CPU")
    return LockPoint(n=n, fref=fref, band=found.band, trim=found.trim, clamp=clamp, vlock=found.vlock,
                     kvco=found.kvco, fit=found.fit, header=header, currents=currents, calibration=found.calibration)
