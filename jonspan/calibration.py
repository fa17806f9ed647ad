"""Band search, bracket and pump trim as pll_ctrl does them, in the same integer arithmetic."""

import math
from dataclasses import dataclass, field

import numpy as np

from jonspan import design
from jonspan.curvature_fit import CURVATURE_FX, HALF_DOWN_FX, HALF_UP_FX

BANDS = 16
SEARCH_WINDOW = 128
SEARCH_SETTLE_CYCLES = 8
BRACKET_WINDOW = 256
BRACKET_MARGIN = 0.01

# Clamp wait before a bracket count. It must cover the time that the clamp settling run at ss takes to
# bring vcp within 1 mV of the tap.
CLAMP_SETTLE_CYCLES = 65

# Cycles by which the reference domain sees div8 edges late (Gray register and two synchronizer flops).
# The clamp wait is stretched by this much so that the edges counted all come after the settling.
SYNC_LATENCY = 3

# Fixed-point scale of ratios and the curvature correction
FRACTION_BITS = 12
ONE = 1 << FRACTION_BITS

# The trim ratios are held one bit coarser, at 2^-11, so that the top code's 2.38 fits the package's 13-bit
# fields; the slope target carries the same scale, so the code chosen is unchanged.
RATIO_BITS = FRACTION_BITS - 1
RATIO_ONE = 1 << RATIO_BITS

# Largest correction the RTL holds (14 bits, about 4)
CORRECTION_MAX = (1 << 14) - 1

# Sequential divider length in pump_trim (one quotient bit a cycle)
DIVIDER_BITS = 28

# Cycles of the sequencer's fixed steps, as the RTL spends them
RESET_CYCLES = 1
STEP_CYCLES = 1
DECIDE_CYCLES = 1
TRIM_CYCLES = 2 * (DIVIDER_BITS + 1) + 2 + BANDS + 1

CLAMP_NAMES = ("vlo", "vmid", "vhi")


class CalibrationError(ValueError):
    pass


def trim_ratios_fx():
    """Design ratio of each trim code at RATIO_BITS, as pll_ctrl holds them."""
    if len(design.TRIM_RATIOS) != BANDS:
        raise CalibrationError(f"the trim needs {BANDS} ratios, not {len(design.TRIM_RATIOS)}")
    return tuple(int(round(ratio * RATIO_ONE)) for ratio in design.TRIM_RATIOS)


def reference_kvco():
    """|KVCO| that the sized loop assumes with Icp at the reset trim code (Hz/V)."""
    return design.target_product() * design.LOCK_N / design.SIZED.icp


def clamp_span():
    return design.VTUNE_WINDOW[1] - design.VTUNE_WINDOW[0]


def slope_target_fx(fref=design.FREF):
    """ratio * D * k at 2^(FRACTION_BITS + RATIO_BITS) that meets the target product, per unit of N.

    A summed pair of 256-cycle counts is 128 f / fref, so D k counts stand for D k fref / (128 span) Hz/V
    and the target is ratio * D * k = 8 |KVCO_ref| span / fref * N.
    """
    return int(round(8 * reference_kvco() * clamp_span() / fref * ONE * RATIO_ONE))


SLOPE_TARGET_FX = slope_target_fx()


def exact_count(frequency, window, fref):
    """Both edges of div8 over window reference cycles: W N / 4 at lock."""
    if not (frequency >= 0 and window > 0 and fref > 0):
        raise CalibrationError("a count needs a non-negative frequency, a window and a reference")
    return frequency * window / fref / 4


def divide(numerator, denominator):
    """Restoring division as pump_trim does it: DIVIDER_BITS quotient bits, all ones for a zero divisor."""
    if numerator < 0 or denominator < 0:
        raise CalibrationError("the divider takes unsigned operands")
    numerator &= (1 << DIVIDER_BITS) - 1
    if denominator == 0:
        return (1 << DIVIDER_BITS) - 1
    return numerator // denominator


def curvature_fx(position, fraction):
    """Correction k at FRACTION_BITS from p and r at FRACTION_BITS, floor at each shift as in the RTL."""
    c0, c1, c2, c3, c4, c5 = CURVATURE_FX
    square = (position * position) >> FRACTION_BITS
    constant = c0 * ONE + c1 * position + c2 * square
    linear = c3 * ONE + c4 * position + c5 * square
    correction = (constant + (linear >> FRACTION_BITS) * fraction) >> FRACTION_BITS
    return min(max(correction, 0), CORRECTION_MAX)


@dataclass
class Slope:
    position: int
    fraction: int
    correction: int
    slope: int


def corrected_slope(c_lo, c_hi, n):
    """Chord D = c_lo - c_hi times the curvature correction, at FRACTION_BITS, from the summed counts."""
    target = BRACKET_WINDOW // 2 * n
    chord = c_lo - c_hi
    if chord <= 0 or not c_hi <= target <= c_lo:
        raise CalibrationError(f"the counts {c_lo} and {c_hi} do not bracket {target}")
    position = min(divide((c_lo - target) << FRACTION_BITS, chord), ONE)
    fraction = divide(chord << FRACTION_BITS, target)
    correction = curvature_fx(position, fraction)
    return Slope(position, fraction, correction, chord * correction)


def trim_from_counts(c_lo, c_hi, n):
    """Trim code from the summed 256-cycle counts at vlo and vhi; the lowest code wins a tie."""
    slope = corrected_slope(c_lo, c_hi, n).slope
    goal = SLOPE_TARGET_FX * n
    errors = [abs(ratio * slope - goal) for ratio in trim_ratios_fx()]
    return errors.index(min(errors))


def kvco_estimate(c_lo, c_hi, n, fref, clamp):
    """Corrected |KVCO| in Hz/V that the logic's trim stands for, with the clamp taps in V."""
    vlo, _, vhi = clamp
    slope = corrected_slope(c_lo, c_hi, n).slope / ONE
    return slope * fref / (BRACKET_WINDOW // 2 * (vhi - vlo))


@dataclass
class Calibration:
    band: int
    trim: int
    failed: bool
    counts: list = field(default_factory=list)
    cycles: int = 0


def calibrate(frequency, n, fref, clamp, rounding=None):
    """The whole sequence from Reset to Close on frequency(band, vtune) in Hz.

    counts holds (step, band, clamp_name, window, value) in the order taken, and cycles the reference
    cycles from the release of reset to the edge that enables the PFD.
    """
    taps = dict(zip(CLAMP_NAMES, clamp))
    counts = []

    def measure(step, band, clamp_name, window):
        exact = exact_count(frequency(band, taps[clamp_name]), window, fref)
        value = math.floor(exact) if rounding is None else int(rounding(len(counts), exact))
        counts.append((step, band, clamp_name, window, value))
        return value

    cycles = RESET_CYCLES
    search_target = SEARCH_WINDOW // 4 * n

    # Binary search at vmid
    band = 0
    band_count = None
    for bit in (8, 4, 2, 1):
        trial = band | bit
        value = measure("search", trial, "vmid", SEARCH_WINDOW)
        cycles += SEARCH_SETTLE_CYCLES + SEARCH_WINDOW
        if value > search_target:
            band = trial
            band_count = value

    # Step on the vmid count
    if band_count is not None:
        if search_target * ONE > band_count * (ONE + HALF_UP_FX) and band > 0:
            band -= 1
        elif search_target * ONE < band_count * (ONE - HALF_DOWN_FX) and band < BANDS - 1:
            band += 1
    cycles += STEP_CYCLES

    # Bracket at vlo and vhi
    target = BRACKET_WINDOW // 2 * n
    visited = set()
    failed = False
    while True:
        visited.add(band)
        c_lo = measure("bracket", band, "vlo", BRACKET_WINDOW) + measure("bracket", band, "vlo", BRACKET_WINDOW)
        c_hi = measure("bracket", band, "vhi", BRACKET_WINDOW) + measure("bracket", band, "vhi", BRACKET_WINDOW)
        cycles += 2 * (CLAMP_SETTLE_CYCLES + SYNC_LATENCY + 2 * BRACKET_WINDOW) + DECIDE_CYCLES
        if 100 * target > 99 * c_lo:
            step = -1
        elif 100 * target < 101 * c_hi:
            step = 1
        else:
            break
        if not 0 <= band + step < BANDS or band + step in visited:
            failed = True
            break
        band += step

    if failed:
        trim = design.RESET_TRIM
    else:
        trim = trim_from_counts(c_lo, c_hi, n)
        cycles += TRIM_CYCLES
    return Calibration(band, trim, failed, counts, cycles)


# Three-count slope and trim on measured currents, which benches/model.py still uses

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
