"""Sweep of the trim law (step and reset code) over the calibration twin, and the worst over the bracket's count roundings."""

import argparse
import itertools
import math
import sys
from dataclasses import dataclass

from jonspan import calibration, design, ring_curves

FREF = design.FREF
CLAMP = ring_curves.design_clamp()
DIVIDERS = range(10, 17)
STEPS = (1.065, 1.07, 1.0725, 1.075, 1.0775, 1.08)
RESET_CODES = (2, 3, 4)

# Stretched rings: the fine ranges and places that the logic bench runs, on two shapes
FINE_RANGES = (0.13, 0.15, 0.18, 0.22, 0.26)
PLACES = (-0.35, 0.0, 0.35)
STRETCH_DIVIDERS = (10, 16)
SHAPES = (("tt", "tt", None), ("ff band 0", "ff", 0))


@dataclass
class Case:
    name: str
    group: str
    ring: object
    n: int


def shape_band(ring, n, band=None):
    """The band whose vmid frequency is nearest n fref, unless the shape names one."""
    if band is not None:
        return band
    return min(range(calibration.BANDS), key=lambda b: abs(ring(b, design.VMID) - n * FREF))


def cases(curves=None):
    """Every corner and wire scale at every N, then the stretched shapes at N = 10 and 16."""
    curves = curves or ring_curves.load()
    found = []
    for setting, ring in sorted(curves.items(), key=lambda item: item[0].name):
        for n in DIVIDERS:
            found.append(Case(f"{setting.name} N={n}", "corners", ring_curves.Scaled(ring), n))
    by_name = {setting.name: ring for setting, ring in curves.items()}
    for shape, corner, band in SHAPES:
        base = by_name[corner]
        for n in STRETCH_DIVIDERS:
            chosen = shape_band(ring_curves.Scaled(base), n, band)
            for fine in FINE_RANGES:
                for place in PLACES:
                    name = f"{shape} {fine:.0%} N={n} place {place:+.2f}"
                    ring = ring_curves.stretched(base, chosen, fine, n, place, FREF, name)
                    found.append(Case(name, shape, ring, n))
    return found


def code_for(slope, n, ratios):
    """The code that trim_from_counts picks from a corrected slope, for any ratios."""
    goal = calibration.SLOPE_TARGET_FX * n
    errors = [abs(int(round(ratio * calibration.ONE)) * slope - goal) for ratio in ratios]
    return errors.index(min(errors))


def law(step, reset):
    return tuple(step ** (code - reset) for code in range(calibration.BANDS))


def count_roundings(case):
    """Low or high value of the one count at vlo and at vhi of the final band, with floors elsewhere; the
    twin doubles each, so a sum sits within two edges of the exact one."""
    base = calibration.calibrate(case.ring, case.n, FREF, CLAMP)
    final = [index for index, entry in enumerate(base.counts) if entry[0] == "bracket" and entry[1] == base.band][-2:]
    variants = []
    for flags in itertools.product((False, True), repeat=len(final)):
        up = {index for index, flag in zip(final, flags) if flag}

        def rounding(index, exact, up=up):
            return math.ceil(exact) if index in up else math.floor(exact)
        variants.append(rounding)
    return variants


@dataclass
class Point:
    case: Case
    band: int
    need: float
    estimate: float
    slope: int
    chord: int
    exact_chord: float


def lock_point(case, rounding=None):
    """Band, the current ratio that the true KVCO needs, and the twin's KVCO estimate over the truth."""
    result = calibration.calibrate(case.ring, case.n, FREF, CLAMP, rounding=rounding)
    if result.failed:
        return None
    c_lo, c_hi = calibration.bracket_counts(result)
    vlock = case.ring.lock_voltage(result.band, case.n * FREF)
    kvco = abs(case.ring.slope(result.band, vlock))
    need = design.target_product() / (design.SIZED.icp * kvco / case.n)
    estimate = calibration.kvco_estimate(c_lo, c_hi, case.n, FREF, CLAMP) / kvco
    exact = [2 * calibration.exact_count(case.ring(result.band, tap), calibration.BRACKET_WINDOW, FREF)
             for tap in (CLAMP[0], CLAMP[2])]
    return Point(case, result.band, need, estimate, calibration.corrected_slope(c_lo, c_hi, case.n).slope,
                 c_lo - c_hi, exact[0] - exact[1])


def error(point, ratios):
    """Icp |KVCO| / N against its target, with Icp the design ratio of the chosen code times the sized Icp."""
    return ratios[code_for(point.slope, point.case.n, ratios)] / point.need - 1


GROUPS = ("corners",) + tuple(shape for shape, _, _ in SHAPES)


def groups(points):
    """Points by case group, in the order of GROUPS, leaving out groups without a point."""
    return [(group, [point for point in points if point.case.group == group]) for group in GROUPS
            if any(point.case.group == group for point in points)]


def worst(points, ratios):
    if not points:
        raise calibration.CalibrationError("no lock point to take the worst of")
    return max(((error(point, ratios), point) for point in points), key=lambda item: abs(item[0]))


def sweep(points, out=sys.stdout):
    needs = [point.need for point in points]
    print(f"ratio needed: {min(needs):.3f} to {max(needs):.3f} of the reset current", file=out)
    for step, reset in itertools.product(STEPS, RESET_CODES):
        ratios = law(step, reset)
        parts = []
        for group, chosen in groups(points):
            value, point = worst(chosen, ratios)
            parts.append(f"{group} {value * 100:+.2f}%")
        value, point = worst(points, ratios)
        print(f"step {step:.4f} reset {reset}: span {ratios[0]:.3f} to {ratios[-1]:.3f}, worst {value * 100:+.2f}% "
              f"at {point.case.name} band {point.band} ({', '.join(parts)})", file=out)


def estimates(points, out=sys.stdout):
    for group, chosen in groups(points):
        low = min(chosen, key=lambda point: point.estimate)
        high = max(chosen, key=lambda point: point.estimate)
        print(f"KVCO estimate over truth, {group}: {low.estimate:.3f} ({low.case.name}) to {high.estimate:.3f} "
              f"({high.case.name})", file=out)


def trade(selected, ratios, out=sys.stdout):
    """Worst error over the roundings of the bracket's counts, one at each clamp, and the largest count
    quantisation of the chord."""
    for group in GROUPS:
        worst_value, worst_name, quantisation = 0.0, "", 0.0
        for case in (case for case in selected if case.group == group):
            for rounding in count_roundings(case):
                point = lock_point(case, rounding)
                if point is None:
                    continue
                value = error(point, ratios)
                quantisation = max(quantisation, abs(point.chord / point.exact_chord - 1))
                if abs(value) > abs(worst_value):
                    worst_value, worst_name = value, case.name
        print(f"one count at each clamp, {group}: worst {worst_value * 100:+.2f}% at {worst_name}, chord "
              f"quantisation up to {quantisation * 100:.2f}%", file=out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", type=float, default=1.075, help="trim step of the law that --trade uses")
    parser.add_argument("--reset", type=int, default=3, help="reset code of the law that --trade uses")
    parser.add_argument("--trade", action="store_true",
                        help="also give the worst over the roundings of the bracket's counts")
    args = parser.parse_args(argv)
    selected = cases()
    points = [point for point in map(lock_point, selected) if point is not None]
    print(f"{len(points)} of {len(selected)} cases calibrate (twin on benches/logic/ring_curves.csv, model ring)")
    sweep(points)
    estimates(points)
    if args.trade:
        trade(selected, law(args.step, args.reset))
    return 0


if __name__ == "__main__":
    sys.exit(main())
