"""Lock decisions on the loop's two runs."""

from dataclasses import dataclass

import numpy as np

from jonspan.measure import MeasurementError, phase_errors

FB_PERIOD_TOLERANCE = 1e-3
PHASE_SPREAD = 5e-12
WINDOW_CYCLES = 10


@dataclass
class Settling:
    locked: bool
    static_phase_error: float
    fb_period: float
    phase_spread: float
    vtune: float
    reasons: list


def settling_verdict(ref_edges, fb_edges, vtune_end, window, ref_period, cycles=WINDOW_CYCLES):
    """Lock over the last cycles reference periods: fb period, phase error spread about its mean, vtune in window.

    Phase errors are fb minus ref (positive: fb lags). The static phase error is the magnitude of their mean.
    """
    low, high = window
    if not low < high:
        raise MeasurementError("empty vtune window")
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < cycles + 1 or fb_edges.size < cycles + 1:
        raise MeasurementError(f"fewer than {cycles + 1} ref or fb edges")
    start = ref_edges[-(cycles + 1)] - 0.25 * ref_period
    late_fb = fb_edges[fb_edges >= start]
    if late_fb.size < cycles:
        raise MeasurementError(f"only {late_fb.size} fb edges in the last {cycles} reference cycles")
    fb_period = (late_fb[-1] - late_fb[0]) / (late_fb.size - 1)
    _, errors = phase_errors(ref_edges[ref_edges >= start], late_fb)
    if errors.size < cycles:
        raise MeasurementError(f"only {errors.size} phase errors in the last {cycles} reference cycles")
    mean = float(np.mean(errors))
    spread = float(np.max(np.abs(errors - mean)))
    reasons = []
    if abs(fb_period / ref_period - 1) > FB_PERIOD_TOLERANCE:
        reasons.append(f"fb period {fb_period * 1e9:.4f} ns is not {ref_period * 1e9:.3f} ns within 0.1%")
    if spread > PHASE_SPREAD:
        reasons.append(f"phase error moves {spread * 1e12:.1f} ps about its mean")
    if not low <= vtune_end <= high:
        reasons.append(f"vtune {vtune_end:.3f} V lies outside {low:.3f} to {high:.3f} V")
    return Settling(not reasons, abs(mean), fb_period, spread, vtune_end, reasons)


def ring_cycles_per_fb(ring_edges, fb_edges):
    """Ring rising edges between each pair of successive fb rising edges."""
    ring_edges = np.asarray(ring_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    for name, edges in (("ring", ring_edges), ("fb", fb_edges)):
        if edges.ndim != 1 or not np.all(np.isfinite(edges)):
            raise MeasurementError(f"{name} edges must be finite times in a 1-D array")
        if np.any(np.diff(edges) <= 0):
            raise MeasurementError(f"{name} edges do not increase")
    if fb_edges.size < 2:
        raise MeasurementError("fewer than two fb edges")
    counts = [int(np.count_nonzero((ring_edges >= a) & (ring_edges < b))) for a, b in zip(fb_edges[:-1], fb_edges[1:])]
    return np.array(counts)


def every_count(counts, n):
    """True when every fb period holds exactly n ring cycles."""
    counts = np.asarray(counts)
    if counts.ndim != 1 or counts.size == 0:
        raise MeasurementError("no fb period to count ring cycles in")
    return bool(np.all(counts == n))


