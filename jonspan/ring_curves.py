"""Ring tuning curves for the logic bench: each corner's measured bands, and scaled or stretched copies."""

import csv
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from jonspan import design
from jonspan.spice import ROOT

DATA = ROOT / "benches" / "logic" / "ring_curves.csv"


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


class Scaled:
    """A ring curve set with its frequency multiplied by a factor, or its fine range stretched about vmid."""

    def __init__(self, curves, factor=1.0, stretch=1.0, name=None):
        self.curves, self.factor, self.stretch = curves, factor, stretch
        self.setting = curves.setting
        self.name = name or curves.setting.name

    def __call__(self, band, vtune):
        middle = self.curves(band, design.VMID)
        return self.factor * middle * (1 + self.stretch * (self.curves(band, vtune) / middle - 1))

    def slope(self, band, vtune):
        return self.factor * self.stretch * self.curves.slope(band, vtune)

    def lock_voltage(self, band, frequency, window=design.VTUNE_WINDOW):
        return RingCurves.lock_voltage(self, band, frequency, window)

    def fine_range(self, band):
        vlo, vmid, vhi = design_clamp()
        return (self(band, vlo) - self(band, vhi)) / self(band, vmid)


def stretched(curves, band, fine, n, place, fref=design.FREF, name=None):
    """curves with band's fine range stretched to fine, moved so that n fref sits at place across it.

    place runs from -0.5 (at vhi) to +0.5 (at vlo) about the band's vmid frequency.
    """
    vlo, vmid, vhi = design_clamp()
    ring = Scaled(curves, stretch=fine / Scaled(curves).fine_range(band), name=name)
    centre = ring(band, vmid)
    span = ring(band, vlo) - ring(band, vhi)
    ring.factor = n * fref / (centre + place * span)
    return ring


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


def design_clamp():
    return (design.VTUNE_WINDOW[0], design.VMID, design.VTUNE_WINDOW[1])
