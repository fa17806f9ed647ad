"""Reference spur and clamp settling measurements on simulated waveforms."""

import numpy as np

from .measure import MeasurementError

GRID_PER_CYCLE = 4000
MIN_SAMPLES_PER_CYCLE = 8


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise MeasurementError("waveform holds a non-finite sample")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    return time, value


def _window(time, frequency, start, cycles):
    if not np.isfinite(frequency) or frequency <= 0:
        raise MeasurementError(f"frequency {frequency} is not positive")
    if int(cycles) != cycles or cycles < 1:
        raise MeasurementError(f"{cycles} is not a whole number of cycles")
    stop = start + cycles / frequency
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = np.count_nonzero((time >= start) & (time <= stop))
    if inside < MIN_SAMPLES_PER_CYCLE * cycles:
        raise MeasurementError(f"{inside} samples over {cycles} cycles are too few for one DFT bin")
    return min(stop, time[-1])


def tone_amplitude(time, value, frequency, start, cycles):
    """Peak amplitude of the component at frequency over whole cycles from start.

    The straight line through the window's two ends is taken off first. A periodic ripple riding on
    a slow ramp then gives its own amplitude, because the ramp alone would leak into every bin.
    """
    time, value = _waveform(time, value)
    stop = _window(time, frequency, start, cycles)
    points = int(cycles) * GRID_PER_CYCLE
    grid = start + (stop - start) * np.arange(points + 1) / points
    samples = np.interp(grid, time, value)
    samples = samples - samples[0] - (samples[-1] - samples[0]) * (grid - start) / (stop - start)
    phase = np.exp(-2j * np.pi * frequency * (grid[:-1] - start))
    return float(2.0 * np.abs(np.mean(samples[:-1] * phase)))


def spur_dbc(kvco, amplitude, fref):
    """Sideband of narrow-band FM, 20 log10(|KVCO| A / (2 fref)), with KVCO in Hz/V and A in V peak."""
    for name, number in (("kvco", kvco), ("amplitude", amplitude), ("fref", fref)):
        if not np.isfinite(number):
            raise MeasurementError(f"{name} is not finite")
    if kvco == 0 or amplitude <= 0 or fref <= 0:
        raise MeasurementError("KVCO, amplitude and fref must be non-zero and positive")
    return float(20.0 * np.log10(abs(kvco) * amplitude / (2.0 * fref)))


def level_shift_db(first, second):
    """|20 log10(second / first)|, the change in dB between two positive amplitudes."""
    for name, number in (("first", first), ("second", second)):
        if not (np.isfinite(number) and number > 0):
            raise MeasurementError(f"{name} amplitude {number} is not a positive finite number")
    return float(abs(20.0 * np.log10(second / first)))


def charge_per_cycle(time, current, frequency, start, cycles):
    """Mean charge per cycle of a current over whole cycles from start (C, the current's sign)."""
    time, current = _waveform(time, current)
    stop = _window(time, frequency, start, cycles)
    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(edges, time, current)
    return float(np.trapezoid(values, edges) / cycles)


def zero_charge_offset(offsets, charges):
    """Offset at which a straight-line fit of charge against offset crosses zero.

    The fit must have a clear slope, and its root must lie within the offsets' own span widened by
    that span on each side, so that a sign error or a flat response is not extrapolated.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 2:
        raise MeasurementError("two or more offsets, each with one charge, are needed")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
        raise MeasurementError("offset or charge is not finite")
    if np.ptp(offsets) <= 0:
        raise MeasurementError("offsets must differ")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope == 0 or abs(slope) * np.ptp(offsets) < 1e-3 * np.max(np.abs(charges)):
        raise MeasurementError("the charge does not follow the offset")
    root = -intercept / slope
    span = np.ptp(offsets)
    if not offsets.min() - span <= root <= offsets.max() + span:
        raise MeasurementError(f"zero charge at {root:.4g} lies far outside the offsets run")
    return float(root)


def halving_shifts(figures):
    """|figure(step) - figure(step / 2)| in dB for each step of {step: dBc} whose half was run too."""
    steps = {}
    for step, value in figures.items():
        if not (np.isfinite(step) and step > 0 and np.isfinite(value)):
            raise MeasurementError(f"step {step} with spur {value} is not a positive step with a finite figure")
        steps[float(step)] = float(value)
    shifts = {}
    for step, value in steps.items():
        half = [other for other in steps if np.isclose(other, step / 2, rtol=1e-6, atol=0)]
        if half:
            shifts[step] = abs(value - steps[half[0]])
    return dict(sorted(shifts.items()))


# Settling of a clamped node

def settle_time(time, value, step_time, final, tolerance):
    """Time from step_time until value last leaves final +- tolerance; 0 if it never leaves."""
    time, value = _waveform(time, value)
    if not np.isfinite(final) or not tolerance > 0:
        raise MeasurementError("final value must be finite and the tolerance positive")
    if not time[0] <= step_time < time[-1]:
        raise MeasurementError(f"step at {step_time:.4g} s lies outside the waveform")
    after = time >= step_time
    outside = np.nonzero(np.abs(value[after] - final) > tolerance)[0]
    if not outside.size:
        return 0.0
    last = np.nonzero(after)[0][outside[-1]]
    if last == time.size - 1:
        raise MeasurementError("the waveform ends outside the tolerance: not settled")
    t0, t1 = time[last], time[last + 1]
    v0, v1 = value[last] - final, value[last + 1] - final
    bound = tolerance if v0 > 0 else -tolerance
    return float(t0 + (bound - v0) * (t1 - t0) / (v1 - v0) - step_time)


def window_mean(time, value, start, stop):
    """Time average of value over [start, stop]."""
    time, value = _waveform(time, value)
    if not stop > start or start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    inside = (time > start) & (time < stop)
    edges = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(edges, time, value), edges) / (stop - start))
