"""Model bench: block measurements at the corner, the calibration on their counts, and the loop after trim."""

import itertools
import sys

import numpy as np

from jonspan import calibration, pump, ring, sizing
from jonspan.filter import crossover
from jonspan.measure import MeasurementError
from jonspan.spice import Session, SimulationError

CELLS = ["charge_pump", "bias", "tune_clamp", "ring_vco", "lane_buffer", "loop_filter"]
DIVIDERS = range(10, 17)
VCP_POINTS = (0.15, 0.20, 0.25, 0.30, 0.35)

# Filter capacitors taken as thin-oxide MOS capacitors: the kit has no capacitor device, so the area
# uses a gate capacitance of about 10 fF/um2 at 0.7 V.
CAPACITOR_DENSITY = 10e-15


def log(message):
    print(message, file=sys.stderr, flush=True)


class Curves:
    """Each band's tuning curve as a parabola through its measured points."""

    def __init__(self, points, frequencies):
        self.points = np.asarray(points, dtype=float)
        self.fits = {band: np.polyfit(self.points - 0.25, values, 2) for band, values in frequencies.items()}

    def __call__(self, band, vtune):
        return float(np.polyval(self.fits[band], vtune - 0.25))

    def slope(self, band, vtune):
        return float(np.polyval(np.polyder(self.fits[band]), vtune - 0.25))

    def lock_voltage(self, band, target):
        low, high = self.points.min(), self.points.max()
        roots = np.roots(self.fits[band] - np.array([0.0, 0.0, target]))
        inside = [r.real + 0.25 for r in roots if abs(r.imag) < 1e-9 and low <= r.real + 0.25 <= high]
        return inside[0] if inside else None


def bracketing_bands(curves, target, vlo, vhi):
    """Every band whose counts at vlo and vhi bracket the target with the calibration's 1% margin."""
    return [band for band in curves.fits
            if curves(band, vhi) * (1 + calibration.BRACKET_MARGIN) <= target <= curves(band, vlo) * (1 - calibration.BRACKET_MARGIN)]


def trimmed_loops(curves, icp, clamp, n, fref, product):
    """Icp and |KVCO| at the lock point after the trim, for every band that calibration can keep for this N
    and for both integer values of each of the three counts."""
    vlo, vmid, vhi = clamp
    target = n * fref
    results = []
    for band in bracketing_bands(curves, target, vlo, vhi):
        vlock = curves.lock_voltage(band, target)
        if vlock is None:
            continue
        kvco_true = abs(curves.slope(band, vlock))
        exact = [curves(band, v) * calibration.BRACKET_WINDOW / fref / 4 for v in (vlo, vmid, vhi)]
        for rounding in itertools.product((0, 1), repeat=3):
            counts = [np.floor(value) + extra for value, extra in zip(exact, rounding)]
            try:
                kvco, _ = calibration.local_kvco((vlo, vmid, vhi), counts, n, fref)
            except calibration.CalibrationError:
                continue
            code, _ = calibration.trim_code([np.interp(vlock, VCP_POINTS, icp[c]) for c in range(16)], kvco, n, product)
            current = float(np.interp(vlock, VCP_POINTS, icp[code]))
            results.append(dict(band=band, n=n, vlock=vlock, code=code, icp=current, kvco=kvco_true,
                                error=current * kvco_true / n / product - 1))
    return results


def main():
    session = Session("model", CELLS)
    corner = session.corner
    fref = corner["fref"]
    try:
        currents = pump.pump_currents(session, range(16), VCP_POINTS)
        icp = {code: [0.5 * sum(currents[(code, v)]) for v in VCP_POINTS] for code in range(16)}
        clamp_found = pump.clamp_voltages(session)
        clamp = (clamp_found["vlo"], clamp_found["vmid"], clamp_found["vhi"])
        frequencies = {band: ring.ring_frequency(session, band, ring.VTUNE_POINTS) for band in ring.BANDS}
    except (SimulationError, MeasurementError, ring.RingError) as error:
        log(f"model bench failed: {error}")
        return 1
    curves = Curves(ring.VTUNE_POINTS, frequencies)
    try:
        header = ring.header_gate_capacitance(session)
    except SimulationError as error:
        log(f"model bench failed: {error}")
        return 1
    parts = sizing.filter_from_netlist(session.netlist.read_text(), corner["res_scale"], corner["cap_scale"], header)
    product = sizing.target_product()

    loops = []
    for n in DIVIDERS:
        found = trimmed_loops(curves, icp, clamp, n, fref, product)
        if not found:
            log(f"model bench: no band brackets N = {n} ({n * fref / 1e9:.2f} GHz) at {corner.name}")
            print("calibration_failures = 1")
            return 1
        loops += found
    bandwidths, margins = [], []
    for entry in loops:
        fc, margin = crossover(parts, entry["icp"], entry["kvco"], entry["n"], delay=0.5 / fref)
        bandwidths.append(fc)
        margins.append(margin)
    worst = max(loops, key=lambda entry: abs(entry["error"]))
    log(f"model bench at {corner.name}: {len(loops)} lock points over N = 10 to 16 and their bands; "
        f"worst loop gain {worst['error'] * 100:+.1f}% at N = {worst['n']}, band {worst['band']}, trim {worst['code']}")
    log(f"clamp voltages {clamp[0]:.4f} {clamp[1]:.4f} {clamp[2]:.4f} V")
    print(f"bandwidth_min_mhz = {min(bandwidths) / 1e6:.3f}")
    print(f"bandwidth_max_mhz = {max(bandwidths) / 1e6:.3f}")
    print(f"phase_margin_min_deg = {min(margins):.2f}")
    print(f"loop_gain_error_pct = {abs(worst['error']) * 100:.2f}")
    drawn = sizing.filter_from_netlist(session.netlist.read_text())
    print(f"filter_area_um2 = {drawn.capacitance() / CAPACITOR_DENSITY:.2f}")
    for code in (0, 8, 15):
        print(f"icp_code{code}_ua = {icp[code][VCP_POINTS.index(0.25)] * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
