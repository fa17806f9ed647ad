"""Ring tuning curves for the logic bench, and the fit of the trim's curvature correction to them."""

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jonspan import design
from jonspan.spice import ROOT

DATA = ROOT / "benches" / "logic" / "ring_curves.csv"
CONSTANTS = ROOT / "jonspan" / "curvature_fit.py"
PACKAGE = ROOT / "rtl" / "pll_ctrl_pkg.sv"

# Dense enough that every lock point between the bracket margins is sampled a few times a band
FIT_POINTS = 161

# Terms of the correction in p (target position between the counts) and r (fractional fine range)
TERMS = ("1", "p", "p^2", "r", "p r", "p^2 r")


class CurveError(ValueError):
    pass


@dataclass(frozen=True)
class Setting:
    corner: str
    wire_scale: float

    @property
    def name(self):
        return self.corner if self.wire_scale == 1 else f"{self.corner}_wire_scale_{self.wire_scale:g}"


class RingCurves:
    """f(band, vtune) of one corner and wire scale, a polynomial through each band's measured points.

    The fit is cubic where a band has four points or more. Outside the measured span it extrapolates,
    which the first build's data (0.15 to 0.35 V) needs for 0.35 to 0.38 V.
    """

    def __init__(self, setting, points):
        self.setting = setting
        self.fits = {}
        self.span = (min(v for values in points.values() for v, _ in values),
                     max(v for values in points.values() for v, _ in values))
        for band, values in points.items():
            values = sorted(values)
            if len(values) < 2 or len({v for v, _ in values}) != len(values):
                raise CurveError(f"{setting.name} band {band} needs two distinct points, not {values}")
            voltages, frequencies = np.array(values).T
            if np.any(frequencies <= 0):
                raise CurveError(f"{setting.name} band {band} has a frequency that is not positive")
            degree = min(3, len(values) - 1)
            self.fits[band] = np.polyfit(voltages - design.VMID, frequencies, degree)
        if sorted(self.fits) != list(range(16)):
            raise CurveError(f"{setting.name} has bands {sorted(self.fits)}, not 0 to 15")

    def __call__(self, band, vtune):
        return float(np.polyval(self.fits[band], vtune - design.VMID))

    def slope(self, band, vtune):
        return float(np.polyval(np.polyder(self.fits[band]), vtune - design.VMID))

    def lock_voltage(self, band, frequency, window=design.VTUNE_WINDOW):
        """vtune in the window where the band runs at frequency, or the window end it rails at."""
        low, high = window
        if frequency >= self(band, low):
            return low
        if frequency <= self(band, high):
            return high
        for _ in range(60):
            middle = (low + high) / 2
            if self(band, middle) > frequency:
                low = middle
            else:
                high = middle
        return (low + high) / 2


def setting_of(path):
    """Corner and wire scale from the ring bench's folder name (tt, ss_wire_scale_2)."""
    name = Path(path).parent.name
    corner, _, rest = name.partition("_wire_scale_")
    if corner not in ("tt", "ss", "ff"):
        raise CurveError(f"{path} is not under a corner's folder (tt, ss, ff)")
    return Setting(corner, float(rest) if rest else 1.0)


def read_bench_curves(path):
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"band", "vtune_v", "frequency_hz"} <= set(reader.fieldnames):
            raise CurveError(f"{path} lacks the columns band, vtune_v, frequency_hz")
        for row in reader:
            try:
                rows.setdefault(int(row["band"]), []).append((float(row["vtune_v"]), float(row["frequency_hz"])))
            except (TypeError, ValueError) as error:
                raise CurveError(f"{path}: unreadable row {row}") from error
    if not rows:
        raise CurveError(f"{path} holds no points")
    return rows


def load(path=DATA):
    """Every corner's curves from the committed data file, keyed by Setting."""
    grouped = {}
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    for row in csv.DictReader(lines):
        setting = Setting(row["corner"], float(row["wire_scale"]))
        grouped.setdefault(setting, {}).setdefault(int(row["band"]), []).append(
            (float(row["vtune_v"]), float(row["frequency_hz"])))
    if not grouped:
        raise CurveError(f"{path} holds no curves")
    return {setting: RingCurves(setting, points) for setting, points in grouped.items()}


# Fit

def half_ranges(curves, clamp=None):
    """Smallest fractional reach from vmid up to vlo and down to vhi over every band."""
    vlo, vmid, vhi = clamp or design_clamp()
    up = min(c(b, vlo) / c(b, vmid) - 1 for c in curves for b in c.fits)
    down = min(1 - c(b, vhi) / c(b, vmid) for c in curves for b in c.fits)
    return up, down


def design_clamp():
    return (design.VTUNE_WINDOW[0], design.VMID, design.VTUNE_WINDOW[1])


def samples(curves, margin=0.01):
    """(p, r, k) at lock points between the bracket margins, k being the true slope over the chord."""
    vlo, _, vhi = design_clamp()
    rows = []
    for c in curves:
        for band in c.fits:
            f_lo, f_hi = c(band, vlo), c(band, vhi)
            chord = f_lo - f_hi
            if chord <= 0:
                raise CurveError(f"{c.setting.name} band {band} does not fall across the window")
            for vtune in np.linspace(vlo, vhi, FIT_POINTS):
                target = c(band, vtune)
                if f_hi * (1 + margin) <= target <= f_lo * (1 - margin):
                    rows.append(((f_lo - target) / chord, chord / target,
                                 abs(c.slope(band, vtune)) / (chord / (vhi - vlo))))
    if len(rows) < len(TERMS):
        raise CurveError("too few lock points to fit the correction")
    return np.array(rows)


def terms(position, fraction):
    position, fraction = np.asarray(position), np.asarray(fraction)
    return np.stack([np.ones_like(position), position, position ** 2,
                     fraction, position * fraction, position ** 2 * fraction], axis=-1)


def fit(curves):
    """Least-squares coefficients of k over TERMS and the largest relative residual."""
    data = samples(curves)
    matrix = terms(data[:, 0], data[:, 1])
    coefficients, *_ = np.linalg.lstsq(matrix, data[:, 2], rcond=None)
    residual = np.max(np.abs(matrix @ coefficients / data[:, 2] - 1))
    return coefficients, residual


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
    from jonspan.calibration import BRACKET_MARGIN, ONE

    coefficients, residual = fit(curves)
    up, down = half_ranges(curves)
    names = ", ".join(c.setting.name for c in curves)
    fixed = tuple(int(round(value * ONE)) for value in coefficients)
    text = f'''"""Curvature correction and guaranteed half ranges of the ring, fitted to the ring bench's curves."""

# Generated by `{command}` (jonspan/curvature.py); do not edit by hand.
# Curves: {names} (transistors, ring bench).

# k = sum of coefficient * term over {", ".join(TERMS)}, largest residual {residual * 100:.2f}%
CURVATURE = ({", ".join(f"{value:.6f}" for value in coefficients)})
CURVATURE_FX = {fixed}
RESIDUAL = {residual:.5f}

# Smallest reach from vmid to vlo (up) and to vhi (down), and the same less the 1% margin at 2^-12
HALF_UP = {up:.5f}
HALF_DOWN = {down:.5f}
HALF_UP_FX = {int((up - BRACKET_MARGIN) * ONE)}
HALF_DOWN_FX = {int((down - BRACKET_MARGIN) * ONE)}
'''
    CONSTANTS.write_text(text)


def package_text():
    """SystemVerilog package of the constants that pll_ctrl shares with jonspan/calibration.py."""
    from jonspan import calibration as cal

    ratios = cal.trim_ratios_fx()
    if not all(abs(value) < 1 << 19 for value in cal.CURVATURE_FX):
        raise CurveError(f"a curvature coefficient {cal.CURVATURE_FX} overflows its 20 bits")
    if not all(0 < value < 1 << 13 for value in ratios):
        raise CurveError(f"a trim ratio {ratios} overflows its 13 bits")
    curvature = ", ".join(f"{'-' if value < 0 else ''}20'sd{abs(value)}" for value in reversed(cal.CURVATURE_FX))
    ratio_list = ",\n    ".join(", ".join(f"13'd{value}" for value in reversed(ratios[i:i + 8])) for i in (8, 0))
    return f"""// Generated by `python3 -m jonspan.curvature --package` (jonspan/curvature.py); do not edit by hand.
package pll_ctrl_pkg;

  localparam int unsigned CountWidth = 14;
  localparam int unsigned FractionBits = {cal.FRACTION_BITS};
  localparam int unsigned DividerBits = {cal.DIVIDER_BITS};

  localparam logic [3:0] ResetBand = 4'd{design.RESET_BAND};
  localparam logic [3:0] ResetTrim = 4'd{design.RESET_TRIM};
  localparam logic [4:0] ResetNdiv = 5'd{design.LOCK_N};

  localparam int unsigned SearchSettleCycles = {cal.SEARCH_SETTLE_CYCLES};
  localparam int unsigned SearchWindow = {cal.SEARCH_WINDOW};
  localparam int unsigned BracketWindow = {cal.BRACKET_WINDOW};
  localparam int unsigned ClampSettleCycles = {cal.CLAMP_SETTLE_CYCLES};
  localparam int unsigned SyncLatency = {cal.SYNC_LATENCY};

  // Guaranteed half fine ranges less 1%, at 2^-12
  localparam logic [12:0] HalfUp = 13'd{cal.HALF_UP_FX};
  localparam logic [12:0] HalfDown = 13'd{cal.HALF_DOWN_FX};

  // Curvature correction over 1, p, p^2, r, p r, p^2 r, at 2^-12, last term first
  localparam logic [119:0] Curvature = {{{curvature}}};

  // Trim ratios at 2^-{cal.RATIO_BITS}, code 15 first
  localparam logic [207:0] TrimRatio = {{
    {ratio_list}
  }};

  // ratio * D * k per unit of N at the target product, at 2^-{cal.FRACTION_BITS + cal.RATIO_BITS}
  localparam logic [35:0] SlopeTarget = 36'd{cal.SLOPE_TARGET_FX};

endpackage
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("curves", nargs="*", help="the ring bench's curves.csv at every corner and wire scale")
    parser.add_argument("--package", action="store_true", help="only rewrite the RTL package")
    args = parser.parse_args(argv)
    command = "python3 -m jonspan.curvature " + " ".join(args.curves)
    if not args.package:
        if not args.curves:
            parser.error("give the six curves.csv files, or --package")
        settings = [setting_of(path) for path in args.curves]
        if len(set(settings)) != len(settings):
            parser.error("two files give the same corner and wire scale")
        write_data(args.curves, command)
        write_constants(list(load().values()), command)
        import importlib

        from jonspan import calibration, curvature_fit
        importlib.reload(curvature_fit)
        importlib.reload(calibration)
    PACKAGE.parent.mkdir(parents=True, exist_ok=True)
    PACKAGE.write_text(package_text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
