"""Band search, bracket and pump trim as the logic does them, on counts of the ring's frequency."""

import math
from dataclasses import dataclass, field

import numpy as np

SEARCH_WINDOW = 128
BRACKET_WINDOW = 256
BRACKET_MARGIN = 0.01
BANDS = 16


class CalibrationError(ValueError):
    pass


def count(frequency, window, fref):
    """Both edges of div8 over window reference cycles: W N / 4 at lock."""
    if not (frequency >= 0 and window > 0 and fref > 0):
        raise CalibrationError("count needs a non-negative frequency, a window and a reference")
    return math.floor(frequency * window / fref / 4)


@dataclass
class BandChoice:
    band: int
    failed: bool
    counted: list = field(default_factory=list)


def choose_band(frequency, n, fref, vlo, vmid, vhi):
    """Binary search at vmid, MSB first, then the bracket at vlo and vhi with a 1% margin.

    frequency(band, vtune) gives the ring's frequency in Hz. Band 0 is the fastest.
    """
    search_target = SEARCH_WINDOW * n / 4
    band = 0
    counted = []
    for bit in (8, 4, 2, 1):
        trial = band | bit
        value = count(frequency(trial, vmid), SEARCH_WINDOW, fref)
        counted.append((trial, vmid, value))
        if value > search_target:
            band = trial

    target = BRACKET_WINDOW * n / 4
    visited = set()
    while 0 <= band < BANDS and band not in visited:
        visited.add(band)
        fast = count(frequency(band, vlo), BRACKET_WINDOW, fref)
        slow = count(frequency(band, vhi), BRACKET_WINDOW, fref)
        counted += [(band, vlo, fast), (band, vhi, slow)]
        if target > fast * (1 - BRACKET_MARGIN):
            band -= 1
        elif target < slow * (1 + BRACKET_MARGIN):
            band += 1
        else:
            return BandChoice(band, False, counted)
    return BandChoice(min(max(band, 0), BANDS - 1), True, counted)


def local_kvco(voltages, counts, n, fref, window=BRACKET_WINDOW):
    """Slope, in Hz/V, of the parabola through three counts where it crosses the lock count W N / 4."""
    voltages = np.asarray(voltages, dtype=float)
    counts = np.asarray(counts, dtype=float)
    if voltages.shape != (3,) or counts.shape != (3,) or len(set(voltages)) != 3:
        raise CalibrationError("the trim needs three counts at three distinct voltages")
    a, b, c = np.polyfit(voltages, counts, 2)
    target = window * n / 4
    roots = np.roots([a, b, c - target]) if abs(a) > 1e-12 else np.array([(target - c) / b])
    inside = [r.real for r in np.atleast_1d(roots)
              if abs(r.imag) < 1e-12 and voltages.min() <= r.real <= voltages.max()]
    if not inside:
        raise CalibrationError("the lock count lies outside the three counts")
    crossing = inside[0]
    slope = 2 * a * crossing + b
    return slope * 4 * fref / window, crossing


def trim_code(currents, kvco, n, target):
    """The trim code whose current brings Icp |KVCO| / N nearest target (A Hz / V)."""
    if target <= 0 or kvco == 0 or n <= 0:
        raise CalibrationError("trim needs a positive target, a KVCO and N")
    if len(currents) != BANDS:
        raise CalibrationError(f"trim needs {BANDS} currents, not {len(currents)}")
    errors = [abs(current * abs(kvco) / n / target - 1) for current in currents]
    best = int(np.argmin(errors))
    return best, errors[best]
