"""Band search, bracket and pump trim as pll_ctrl does them, in the same integer arithmetic."""

import math
from dataclasses import dataclass, field

import numpy as np

from jonspan import design
from jonspan.curvature_fit import CURVATURE_FX, HALF_DOWN_FX

BANDS = 16
SEARCH_WINDOW = 128
# Wait before each search count: 8 cycles for the band switch to settle and 3 for the synchroniser's
# latency, as the clamp wait is stretched, so that no edge counted comes from the band before
SEARCH_SETTLE_CYCLES = 11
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

# Quotient bits of the position and fraction divisions (values below 2), and the correction's bits (below 4)
PART_BITS = FRACTION_BITS + 1
CORRECTION_BITS = FRACTION_BITS + 2
CORRECTION_MAX = (1 << CORRECTION_BITS) - 1

# Reference cycles after Close within which the monitor must see lock, or it raises lol
ACQUISITION_CYCLES = 1024

# Cycles by which the synchronised reset is released after rst_ni rises
RESET_SYNC_CYCLES = 2

# Cycles of the sequencer's fixed steps, as the RTL spends them
RESET_CYCLES = 1
STEP_CYCLES = 1
DECIDE_CYCLES = 1

CLAMP_NAMES = ("vlo", "vmid", "vhi")


class CalibrationError(ValueError):
    pass


def trim_ratios_fx():
    """Design ratio of each trim code at FRACTION_BITS, rising with the code as pll_ctrl needs them."""
    if len(design.TRIM_RATIOS) != BANDS:
        raise CalibrationError(f"the trim needs {BANDS} ratios, not {len(design.TRIM_RATIOS)}")
    ratios = tuple(int(round(ratio * ONE)) for ratio in design.TRIM_RATIOS)
    if not all(0 < low < high for low, high in zip(ratios, ratios[1:])):
        raise CalibrationError(f"the trim ratios {ratios} do not rise with the code")
    return ratios


def trim_boundaries_fx():
    """Sums of neighbouring ratios: the code moves from k to k + 1 where ratio * slope crosses half of one."""
    ratios = trim_ratios_fx()
    return tuple(low + high for low, high in zip(ratios, ratios[1:]))


def ratio_width():
    """Bits of the largest trim ratio at FRACTION_BITS."""
    return max(trim_ratios_fx()).bit_length()


def goal_quotient_bits():
    """Quotient bits of the goal division, which must hold every boundary."""
    return ratio_width() + 1


def trim_cycles():
    """Reference cycles of pump_trim from its first division to its result, as the RTL spends them."""
    low = max(goal_quotient_bits(), CORRECTION_BITS)
    divisions = 2 * (PART_BITS + 1)
    polynomial = 3 * PART_BITS
    slope_and_goal = 2 * low + low + 1
    search = 4
    return divisions + polynomial + slope_and_goal + search + 1


def reference_kvco():
    """|KVCO| that the sized loop assumes with Icp at the reset trim code (Hz/V)."""
    return design.target_product() * design.LOCK_N / design.SIZED.icp


def clamp_span():
    return design.VTUNE_WINDOW[1] - design.VTUNE_WINDOW[0]


def slope_target_fx(fref=design.FREF):
    """ratio * D * k at 2^(2 FRACTION_BITS) that meets the target product, per unit of N.

    A 256-cycle count doubled is 128 f / fref, so D k counts stand for D k fref / (128 span) Hz/V
    and the target is ratio * D * k = 8 |KVCO_ref| span / fref * N.
    """
    return int(round(8 * reference_kvco() * clamp_span() / fref * ONE * ONE))


SLOPE_TARGET_FX = slope_target_fx()


def exact_count(frequency, window, fref):
    """Both edges of div8 over window reference cycles: W N / 4 at lock."""
    if not (frequency >= 0 and window > 0 and fref > 0):
        raise CalibrationError("a count needs a non-negative frequency, a window and a reference")
    return frequency * window / fref / 4


def step_threshold(n):
    """vmid count above which the target lies beyond the band's guaranteed reach down, less 1%.

    This is T 2^12 < count (2^12 - HALF_DOWN_FX), with T the search target 32 N, in integers.
    """
    return SEARCH_WINDOW // 4 * n * ONE // (ONE - HALF_DOWN_FX)


def bracket_limits(n):
    """c_lo below the first limit needs a faster band and c_hi above the second a slower one.

    These are 100 T > 99 c_lo and 100 T < 101 c_hi, with T = 128 N, in integers: a 1% margin either side.
    """
    target = BRACKET_WINDOW // 2 * n
    return -(-100 * target // 99), 100 * target // 101


def divide(numerator, denominator, bits=PART_BITS):
    """Restoring division as pump_trim does it: bits quotient bits, all ones on overflow or a zero divisor."""
    if numerator < 0 or denominator < 0:
        raise CalibrationError("the divider takes unsigned operands")
    if denominator == 0 or numerator >= denominator << bits:
        return (1 << bits) - 1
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
    """Chord D = c_lo - c_hi times the curvature correction, at FRACTION_BITS, from the doubled counts."""
    target = BRACKET_WINDOW // 2 * n
    chord = c_lo - c_hi
    if chord <= 0 or not c_hi <= target <= c_lo:
        raise CalibrationError(f"the counts {c_lo} and {c_hi} do not bracket {target}")
    position = min(divide((c_lo - target) << FRACTION_BITS, chord), ONE)
    fraction = divide(chord << FRACTION_BITS, target)
    correction = curvature_fx(position, fraction)
    return Slope(position, fraction, correction, chord * correction)


def trim_from_slope(slope, n):
    """Code whose design ratio brings ratio * slope nearest SLOPE_TARGET_FX * N; the lower code wins a tie.

    The ratios rise with the code, so this is the number of boundaries (sums of neighbouring ratios) with
    boundary * slope below twice the goal. A zero slope saturates the RTL's division and takes code 15.
    """
    if slope == 0:
        return BANDS - 1
    goal = SLOPE_TARGET_FX * n
    return sum(boundary * slope < 2 * goal for boundary in trim_boundaries_fx())


def trim_from_counts(c_lo, c_hi, n):
    """Trim code from the doubled 256-cycle counts at vlo and vhi."""
    return trim_from_slope(corrected_slope(c_lo, c_hi, n).slope, n)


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
    cycles from the write of N, or the synchronised release of reset, to the edge that enables the PFD.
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

    # Step on the vmid count, which lies above the target, so only ever to a slower band
    if band_count is not None and band_count > step_threshold(n) and band < BANDS - 1:
        band += 1
    cycles += STEP_CYCLES

    # Bracket at vlo and vhi
    low_limit, high_limit = bracket_limits(n)
    visited = set()
    failed = False
    while True:
        visited.add(band)
        # one count at each clamp, doubled to the scale of two back-to-back counts (within two edges)
        c_lo = 2 * measure("bracket", band, "vlo", BRACKET_WINDOW)
        c_hi = 2 * measure("bracket", band, "vhi", BRACKET_WINDOW)
        cycles += 2 * (CLAMP_SETTLE_CYCLES + SYNC_LATENCY + BRACKET_WINDOW) + DECIDE_CYCLES
        if c_lo < low_limit:
            step = -1
        elif c_hi > high_limit:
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
        cycles += trim_cycles()
    return Calibration(band, trim, failed, counts, cycles)


# Three-count slope and trim on measured currents, which benches/model.py still uses

def bracket_counts(result):
    """Doubled 256-cycle counts at vlo and vhi of the chosen band, the last taken."""
    lows = [value for step, band, name, _, value in result.counts if step == "bracket" and band == result.band
            and name == "vlo"]
    highs = [value for step, band, name, _, value in result.counts if step == "bracket" and band == result.band
             and name == "vhi"]
    if not lows or not highs:
        raise CalibrationError(f"band {result.band} has no bracket counts")
    return 2 * lows[-1], 2 * highs[-1]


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
