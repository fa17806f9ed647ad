"""The phase-spacing monitor's read as pll_ctrl's monitor logic does it: its waits, its binary search and
its integer arithmetic from the eight codes of a lane to each spacing's error.

A reading k of a lane is the code at which the comparator flips for pair k. One code is vdd/1600 of the
pulse mean, so the pair's spacing s_k is (136 + code + 1/2) T / 1600 for the period T = 1 / (N fref),
plus offsets common to the lane's eight readings. The eight spacings add up to T, so the mean code stands
for T/8 and the error of pair k is (c_k - mean) T / 1600. E_k = 8 c_k - sum c is that error in T/12800,
and the logic keeps it in T/6400, (|E_k| + 1) // 2 with E_k's sign, saturating at 127: 0.039 ps at
N = 16 and 0.0625 ps at N = 10, so that no division by N stands in the logic. The threshold is in the
same unit.
"""

import math

from jonspan import design

PAIRS = 8
LANES = 4
CODE_BITS = 7
CODE_ZERO_UNITS = 136
LADDER_UNITS = 1600

# The error register: sign and size in T/6400, saturating
UNITS_PER_PERIOD = 6400
ERROR_MAX = 127
# The threshold after reset: 2 ps at the reset N, rounded down
RESET_THRESHOLD_PS = 2.0

# Settling that the monitor bench measured at each corner, the worse of the two wire scales (transistors,
# monitor bench in the sign-off of the clean-clone CI at 0f27079): a search step of 32 codes, a change of
# pair of 10 ps to within 0.1 ps, and the level's return to within 0.1 ps after zero, each in ns.
SETTLE_NS = {
    "tt": {"step": 0.68, "pair": 217.7, "zero": 18.8},
    "ss": {"step": 0.77, "pair": 311.5, "zero": 11.2},
    "ff": {"step": 0.58, "pair": 139.9, "zero": 28.0},
}

# Each wait covers the worst corner's settling with half again as margin. The first pair after mon_en
# rises starts from the filter at rest (0 V), up to an eighth of vdd from its level at 2.5 GHz where the
# 0.1 ps tolerance is 0.025% of vdd, 500 times over against the 100 times of the 10 ps step at 4.0 GHz.
# That takes ln(500)/ln(100) = 1.35 times as long in the filter's slow pole, and twice the pair's wait
# covers it with the same margin.
MARGIN = 1.5
ZERO_CYCLES = 1        # 4 ns high against the 1 ns that the monitor bench gives zero
SAMPLE_CYCLES = 1      # sample high for one cycle; the latch decides within a nanosecond of its rise
CODE_TO_SAMPLE_CYCLES = 1
SYNC_CYCLES = 2        # mon_out through two flops, since the latch may resolve late near its threshold
ERROR_CYCLES = 1       # each error goes into the ring in one cycle


class MonitorLogicError(ValueError):
    pass


def reference_period_ns(fref=design.FREF):
    return 1e9 / fref


def worst_settle_ns(kind):
    return max(times[kind] for times in SETTLE_NS.values())


def wait_cycles(kind, fref=design.FREF):
    """Reference cycles that cover the worst corner's settling of a kind with the margin."""
    return math.ceil(MARGIN * worst_settle_ns(kind) / reference_period_ns(fref))


def pair_settle_cycles():
    return wait_cycles("pair")


def first_settle_cycles():
    return 2 * pair_settle_cycles()


def recovery_cycles():
    return wait_cycles("zero")


def compare_cycles():
    """Code set, sample high, sample low with the first flop taking out, the second flop; then the next code."""
    return CODE_TO_SAMPLE_CYCLES + SAMPLE_CYCLES + SYNC_CYCLES


def step_margin():
    """Code-to-sample time over the worst search step's settling."""
    return CODE_TO_SAMPLE_CYCLES * reference_period_ns() / worst_settle_ns("step")


def pair_cycles():
    """Cycles of one pair's zero and search after its settling: the last comparison ends at its decision."""
    return ZERO_CYCLES + recovery_cycles() + CODE_BITS * compare_cycles() - 1


def read_cycles():
    """Reference cycles of one lane's read, from the clock edge that takes the write to the one that drops
    mon_en, with the loop closed: one to start, the settling before each pair, each pair's zero and search,
    and the errors."""
    settle = first_settle_cycles() + (PAIRS - 1) * pair_settle_cycles()
    return 1 + settle + PAIRS * pair_cycles() + PAIRS * ERROR_CYCLES


def unit_ps(n, fref=design.FREF):
    """One unit of the error and the threshold at N (ps): T/6400."""
    if not (isinstance(n, int) and n > 0):
        raise MonitorLogicError(f"N = {n!r} is not a positive integer")
    return 1e12 / (n * fref) / UNITS_PER_PERIOD


def threshold_units(ps, n, fref=design.FREF):
    """The threshold that flags a size beyond ps at N: ps in T/6400, rounded down."""
    if not (isinstance(ps, (int, float)) and 0 <= ps):
        raise MonitorLogicError(f"threshold {ps!r} ps is not a spacing")
    units = math.floor(ps / unit_ps(n, fref) + 1e-9)
    if units > 255:
        raise MonitorLogicError(f"{ps} ps at N = {n} is {units} units, beyond the 8-bit threshold")
    return units


RESET_THRESHOLD = threshold_units(RESET_THRESHOLD_PS, design.LOCK_N)


def search(above):
    """The code that the binary search ends on: above(code) tells whether the level lies above the
    threshold of code (out high). Returns the code and the codes tried, in order."""
    code = 0
    tried = []
    for bit in reversed(range(CODE_BITS)):
        trial = code | (1 << bit)
        tried.append(trial)
        if above(trial):
            code = trial
    return code, tried


def check_codes(codes):
    codes = list(codes)
    if len(codes) != PAIRS:
        raise MonitorLogicError(f"{len(codes)} codes, a lane has {PAIRS}")
    for code in codes:
        if not (isinstance(code, int) and 0 <= code < 1 << CODE_BITS):
            raise MonitorLogicError(f"code {code!r} is not a {CODE_BITS}-bit code")
    return codes


def errors(codes):
    """Each pair's spacing error in signed T/6400 from the lane's eight codes: (|E| + 1) // 2 with the sign
    of E = 8 c - sum c, saturating at ERROR_MAX."""
    codes = check_codes(codes)
    total = sum(codes)
    found = []
    for code in codes:
        excess = PAIRS * code - total
        size = min((abs(excess) + 1) // 2, ERROR_MAX)
        found.append(size if excess >= 0 else -size)
    return found


def register(error):
    """The spacing register's byte for a signed error: sign at bit 7, size below."""
    if not (isinstance(error, int) and -ERROR_MAX <= error <= ERROR_MAX):
        raise MonitorLogicError(f"error {error!r} is not within +-{ERROR_MAX}")
    return (0x80 | -error) if error < 0 else error


def from_register(byte):
    """The signed error that a spacing register's byte holds."""
    if not (isinstance(byte, int) and 0 <= byte < 256):
        raise MonitorLogicError(f"{byte!r} is not a byte")
    size = byte & ERROR_MAX
    if byte & 0x80 and size == 0:
        raise MonitorLogicError("a negative error of size 0 is never written")
    return -size if byte & 0x80 else size


def flags(errors, threshold):
    """Pairs whose error lies beyond the threshold (T/6400), as a bit mask, pair 0 at bit 0; the lane is
    flagged when any is."""
    if not (isinstance(threshold, int) and 0 <= threshold < 256):
        raise MonitorLogicError(f"threshold {threshold!r} is not an 8-bit value")
    return sum(1 << pair for pair, error in enumerate(errors) if abs(error) > threshold)


def code_ps(n, fref=design.FREF):
    """One code as spacing at N (ps): T/1600."""
    return 1e12 / (n * fref) / LADDER_UNITS


def ideal_level(spacing_ps, n, fref=design.FREF):
    """The pulse mean over vdd for a spacing at N."""
    return spacing_ps * 1e-12 * n * fref


def threshold_ratio(code):
    """A code's threshold over vdd."""
    return (CODE_ZERO_UNITS + code) / LADDER_UNITS
