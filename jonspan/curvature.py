"""Fit of the trim's curvature correction to the ring tuning curves, and the logic's constants that it sets."""

import argparse
import sys

import numpy as np
from scipy.optimize import linprog

from jonspan import calibration, design, trim_law
# The curve model's names stay importable from here too, where the logic bench and pump_table take them
from jonspan.ring_curves import (DATA, CurveError, RingCurves, Scaled, Setting, design_clamp, load,  # noqa: F401
                                 read_bench_curves, setting_of, stretched)
from jonspan.spice import ROOT

CONSTANTS = ROOT / "jonspan" / "curvature_fit.py"
PACKAGE = ROOT / "rtl" / "pll_ctrl_pkg.sv"

# Dense enough that every lock point between the bracket margins is sampled a few times a band
FIT_POINTS = 161

# Terms of the correction in p (target position between the counts) and r (fractional fine range)
TERMS = ("1", "p", "p^2", "r", "p r", "p^2 r")

# Fine ranges that each band is also fitted at, from the specification's 13% floor to past the measured rings
STRETCHED_FINE_RANGES = tuple(round(0.13 + 0.01 * step, 2) for step in range(14))

# Room given to the lock points' largest residual for the rest of the curves
LOCK_ALLOWANCE = 0.001


# Fit

def half_ranges(curves, clamp=None):
    """Smallest fractional reach from vmid up to vlo and down to vhi over every band."""
    vlo, vmid, vhi = clamp or design_clamp()
    up = min(c(b, vlo) / c(b, vmid) - 1 for c in curves for b in c.fits)
    down = min(1 - c(b, vhi) / c(b, vmid) for c in curves for b in c.fits)
    return up, down


def band_samples(ring, band, stretch=1.0, margin=0.01):
    """(p, r, k) at lock points between the bracket margins of one band, its fine range stretched about vmid."""
    vlo, vmid, vhi = design_clamp()
    middle = ring(band, vmid)

    def frequency(vtune):
        return middle * (1 + stretch * (ring(band, vtune) / middle - 1))

    f_lo, f_hi = frequency(vlo), frequency(vhi)
    chord = f_lo - f_hi
    if chord <= 0:
        raise CurveError(f"{ring.setting.name} band {band} does not fall across the window")
    rows = []
    for vtune in np.linspace(vlo, vhi, FIT_POINTS):
        target = frequency(vtune)
        if f_hi * (1 + margin) <= target <= f_lo * (1 - margin):
            rows.append(((f_lo - target) / chord, chord / target,
                         abs(stretch * ring.slope(band, vtune)) / (chord / (vhi - vlo))))
    return rows


def samples(curves, margin=0.01):
    """(p, r, k) of every band as measured and stretched to each of STRETCHED_FINE_RANGES.

    k is the true slope over the chord. A stretched band keeps its curvature while r moves, so the fit
    cannot take r for curvature, which only the measured rings tie together.
    """
    vlo, vmid, vhi = design_clamp()
    rows = []
    for c in curves:
        for band in c.fits:
            rows += band_samples(c, band, margin=margin)
            fine = (c(band, vlo) - c(band, vhi)) / c(band, vmid)
            for target in STRETCHED_FINE_RANGES:
                rows += band_samples(c, band, target / fine, margin)
    if len(rows) < len(TERMS):
        raise CurveError("too few lock points to fit the correction")
    return np.array(rows)


def terms(position, fraction):
    position, fraction = np.asarray(position), np.asarray(fraction)
    return np.stack([np.ones_like(position), position, position ** 2,
                     fraction, position * fraction, position ** 2 * fraction], axis=-1)


def lock_point_samples(cases):
    """(p, r, k) where the twin's calibration locks each case, over the roundings of the two final counts.

    A case is a trim_law.Case. The counts' quantisation is left out, since it is a term of its own.
    """
    vlo, _, vhi = design_clamp()
    rows, seen = [], set()
    for case in cases:
        for rounding in trim_law.count_roundings(case):
            result = calibration.calibrate(case.ring, case.n, design.FREF, design_clamp(), rounding=rounding)
            if result.failed or (case.name, result.band) in seen:
                continue
            seen.add((case.name, result.band))
            ring, band, target = case.ring, result.band, case.n * design.FREF
            chord = ring(band, vlo) - ring(band, vhi)
            vlock = ring.lock_voltage(band, target)
            rows.append(((ring(band, vlo) - target) / chord, chord / target,
                         abs(ring.slope(band, vlock)) / (chord / (vhi - vlo))))
    if len(rows) < len(TERMS):
        raise CurveError("too few lock points to fit the correction")
    return np.array(rows)


def _minimax(rows, bound=None):
    """Coefficients c with the smallest max |rows c - 1|, and that maximum; with bound = (other, limit), also
    |other c - 1| <= limit."""
    count = rows.shape[1]
    blocks = [np.hstack([rows, -np.ones((len(rows), 1))]), np.hstack([-rows, -np.ones((len(rows), 1))])]
    limits = [np.ones(len(rows)), -np.ones(len(rows))]
    if bound is not None:
        other, limit = bound
        blocks += [np.hstack([other, np.zeros((len(other), 1))]), np.hstack([-other, np.zeros((len(other), 1))])]
        limits += [np.full(len(other), 1 + limit), np.full(len(other), limit - 1)]
    objective = np.zeros(count + 1)
    objective[-1] = 1
    result = linprog(objective, A_ub=np.vstack(blocks), b_ub=np.concatenate(limits),
                     bounds=[(None, None)] * count + [(0, None)], method="highs")
    if result.status != 0:
        raise CurveError(f"the correction's fit did not solve: {result.message}")
    return result.x[:count], float(result.x[-1])


def fit(curves, cases):
    """Coefficients of k over TERMS, with the largest relative residual at the lock points and over every band.

    The fit first takes the smallest largest residual at the lock points of cases, where the trim acts. Many
    coefficient sets reach it, so among those within LOCK_ALLOWANCE of it the fit then takes the one with the
    smallest largest residual over every band as measured and stretched, which keeps the curves that no lock
    point samples in hand.
    """
    locks = lock_point_samples(cases)
    lock_rows = terms(locks[:, 0], locks[:, 1]) / locks[:, 2:3]
    data = samples(curves)
    all_rows = terms(data[:, 0], data[:, 1]) / data[:, 2:3]
    _, lock_residual = _minimax(lock_rows)
    coefficients, residual = _minimax(all_rows, (lock_rows, lock_residual + LOCK_ALLOWANCE))
    return coefficients, float(np.max(np.abs(lock_rows @ coefficients - 1))), residual


# Writers

def write_data(paths, command):
    lines = [f"# Generated by `{command}` from the ring bench's curves.csv at each corner and wire scale",
             "corner,wire_scale,band,vtune_v,frequency_hz"]
    for path in paths:
        setting = setting_of(path)
        for band, values in sorted(read_bench_curves(path).items()):
            for vtune, frequency in sorted(values):
                lines.append(f"{setting.corner},{setting.wire_scale:g},{band},{vtune:.6g},{frequency:.7e}")
    DATA.parent.mkdir(parents=True, exist_ok=True)
    DATA.write_text("\n".join(lines) + "\n")


def write_constants(curves, command):
    coefficients, lock_residual, residual = fit(curves, trim_law.cases({ring.setting: ring for ring in curves}))
    up, down = half_ranges(curves)
    names = ", ".join(c.setting.name for c in curves)
    fixed = tuple(int(round(value * calibration.ONE)) for value in coefficients)
    text = f'''"""Curvature correction and guaranteed half ranges of the ring, fitted to the ring bench's curves."""

# Generated by `{command}` (jonspan/curvature.py); do not edit by hand.
# Curves: {names} (transistors, ring bench).
# Fitted at the twin's lock points on these curves and on the stretched shapes of the logic bench, then over
# each band as measured and stretched to fine ranges of {STRETCHED_FINE_RANGES[0]:.0%} to {STRETCHED_FINE_RANGES[-1]:.0%}.

# k = sum of coefficient * term over {", ".join(TERMS)}, largest residual {lock_residual * 100:.2f}% at the
# lock points and {residual * 100:.2f}% over every band
CURVATURE = ({", ".join(f"{value:.6f}" for value in coefficients)})
CURVATURE_FX = {fixed}
LOCK_RESIDUAL = {lock_residual:.5f}
RESIDUAL = {residual:.5f}

# Smallest reach from vmid to vlo (up) and to vhi (down), and the same less the 1% margin at 2^-12
HALF_UP = {up:.5f}
HALF_DOWN = {down:.5f}
HALF_UP_FX = {int((up - calibration.BRACKET_MARGIN) * calibration.ONE)}
HALF_DOWN_FX = {int((down - calibration.BRACKET_MARGIN) * calibration.ONE)}
'''
    CONSTANTS.write_text(text)


def signed_width(values):
    """Fewest bits of a two's complement word that holds every value."""
    return 1 + max((value if value >= 0 else -value - 1).bit_length() for value in values)


def vector(values, width, signed=False):
    """A flat SystemVerilog vector of the values, the last first, eight to a line."""
    def literal(value):
        if signed:
            return f"{'-' if value < 0 else ''}{width}'sd{abs(value)}"
        return f"{width}'d{value}"
    items = [literal(value) for value in reversed(values)]
    return ",\n    ".join(", ".join(items[i:i + 8]) for i in range(0, len(items), 8))


def package_text():
    """SystemVerilog package of the constants that pll_ctrl shares with jonspan/calibration.py and
    jonspan/monitor_logic.py."""
    from jonspan import calibration as cal
    from jonspan import monitor_logic as mon

    coefficient_width = signed_width(cal.CURVATURE_FX)
    ratio_width = cal.ratio_width()
    boundaries = cal.trim_boundaries_fx()
    target_width = cal.SLOPE_TARGET_FX.bit_length()
    steps = [cal.step_threshold(n) for n in range(32)]
    lows, highs = zip(*(cal.bracket_limits(n) for n in range(32)))
    step_width = max(steps).bit_length()
    limit_width = max(lows + highs).bit_length()
    return f"""// Generated by `python3 -m jonspan.curvature --package` (jonspan/curvature.py); do not edit by hand.
package pll_ctrl_pkg;

  localparam int unsigned CountWidth = 14;
  localparam int unsigned FractionBits = {cal.FRACTION_BITS};

  localparam logic [3:0] ResetBand = 4'd{design.RESET_BAND};
  localparam logic [3:0] ResetTrim = 4'd{design.RESET_TRIM};
  localparam logic [4:0] ResetNdiv = 5'd{design.LOCK_N};

  localparam int unsigned SearchSettleCycles = {cal.SEARCH_SETTLE_CYCLES};
  localparam int unsigned SearchWindow = {cal.SEARCH_WINDOW};
  localparam int unsigned BracketWindow = {cal.BRACKET_WINDOW};
  localparam int unsigned ClampSettleCycles = {cal.CLAMP_SETTLE_CYCLES};
  localparam int unsigned SyncLatency = {cal.SYNC_LATENCY};
  localparam int unsigned AcquisitionCycles = {cal.ACQUISITION_CYCLES};

  // For each N, N = 31 first: the vmid count above which the band steps slower, and the bracket's
  // limits, below which c_lo needs a faster band and above which c_hi needs a slower one
  localparam int unsigned StepWidth = {step_width};
  localparam logic [32*StepWidth-1:0] StepThreshold = {{
    {vector(steps, step_width)}
  }};
  localparam int unsigned LimitWidth = {limit_width};
  localparam logic [32*LimitWidth-1:0] BracketLow = {{
    {vector(lows, limit_width)}
  }};
  localparam logic [32*LimitWidth-1:0] BracketHigh = {{
    {vector(highs, limit_width)}
  }};

  // Curvature correction over 1, p, p^2, r, p r, p^2 r, at 2^-12, last term first
  localparam int unsigned CoefficientWidth = {coefficient_width};
  localparam logic [6*CoefficientWidth-1:0] Curvature = {{
    {vector(cal.CURVATURE_FX, coefficient_width, signed=True)}
  }};

  // Sums of neighbouring trim ratios at 2^-12 (codes 14 and 15 first), where the trim moves up a code
  localparam int unsigned RatioWidth = {ratio_width};
  localparam logic [15*(RatioWidth+1)-1:0] TrimBoundary = {{
    {vector(boundaries, ratio_width + 1)}
  }};

  // ratio * D * k per unit of N at the target product, at 2^-24
  localparam int unsigned SlopeTargetWidth = {target_width};
  localparam logic [SlopeTargetWidth-1:0] SlopeTarget = {target_width}'d{cal.SLOPE_TARGET_FX};

  // Phase-spacing monitor: reference cycles of the filter's wait after mon_en rises and after a change of
  // pair, of zero and of the level's recovery after it, each covering the monitor bench's worst corner
  localparam int unsigned MonitorFirstSettleCycles = {mon.first_settle_cycles()};
  localparam int unsigned MonitorPairSettleCycles = {mon.pair_settle_cycles()};
  localparam int unsigned MonitorZeroCycles = {mon.ZERO_CYCLES};
  localparam int unsigned MonitorRecoveryCycles = {mon.recovery_cycles()};
  localparam logic [7:0] MonitorResetThreshold = 8'd{mon.RESET_THRESHOLD};

endpackage
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs="*", help="the ring bench's curves.csv at every corner and wire scale")
    parser.add_argument("--package", action="store_true", help="only rewrite the RTL package")
    parser.add_argument("--refit", action="store_true",
                        help=f"refit the correction to {DATA.relative_to(ROOT)} as committed, then rewrite the package")
    args = parser.parse_args(argv)
    if args.package and args.refit:
        parser.error("give --package or --refit, not both")
    if args.curves and (args.package or args.refit):
        parser.error("--package and --refit take no curves.csv files")
    if args.refit:
        command = "python3 -m jonspan.curvature --refit"
    else:
        command = "python3 -m jonspan.curvature " + " ".join(args.curves)
    if not args.package:
        if not args.curves and not args.refit:
            parser.error("give the six curves.csv files, --refit or --package")
        if args.curves:
            settings = [setting_of(path) for path in args.curves]
            if len(set(settings)) != len(settings):
                parser.error("two files give the same corner and wire scale")
            write_data(args.curves, command)
        write_constants(list(load().values()), command)
        import importlib

        from jonspan import curvature_fit
        importlib.reload(curvature_fit)
        importlib.reload(calibration)
    PACKAGE.parent.mkdir(parents=True, exist_ok=True)
    PACKAGE.write_text(package_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
