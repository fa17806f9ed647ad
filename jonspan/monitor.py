"""Phase-spacing monitor figures: the comparator's flip code, residuals in picoseconds, settling and power."""

import math

import numpy as np

from jonspan.measure import MeasurementError

# code 64 is vdd/8 and one code is vdd/1600
LADDER_UNITS = 1600
CODE_ZERO_UNITS = 136
CODES = 128
READ_HZ = 4.0e9


def code_ratio(code):
    """Tap voltage over vdd for a code, fractional codes in between."""
    if not (math.isfinite(code) and -1 <= code <= CODES):
        raise MeasurementError(f"code {code!r} lies outside the ladder")
    return (CODE_ZERO_UNITS + code) / LADDER_UNITS


def spacing_ps(volts, vdd, frequency=READ_HZ):
    """A level difference as the spacing it stands for at frequency (ps)."""
    if not (math.isfinite(vdd) and vdd > 0):
        raise MeasurementError(f"vdd {vdd!r} is not a supply")
    if not math.isfinite(volts):
        raise MeasurementError(f"level {volts!r} is not a number")
    return volts / (vdd * frequency * 1e-12)


def decisions(time, out, instants, vdd):
    """out at each instant as True (high) or False (low); a level between 10% and 90% of vdd fails."""
    time, out = np.asarray(time, float), np.asarray(out, float)
    if time.size < 2 or time.size != out.size or not np.all(np.isfinite(out)):
        raise MeasurementError("the comparator's output waveform is empty or broken")
    found = []
    for instant in instants:
        if not time[0] <= instant <= time[-1]:
            raise MeasurementError(f"no output at {instant:.4g} s, the run covers {time[0]:.4g} to {time[-1]:.4g} s")
        value = float(np.interp(instant, time, out))
        if 0.1 * vdd < value < 0.9 * vdd:
            raise MeasurementError(f"out is {value:.3f} V at {instant:.4g} s, not a full-swing decision")
        found.append(value >= 0.9 * vdd)
    return found


def flip_code(codes, highs):
    """The code halfway between the highest code with out high and the lowest with out low.

    Every code below the flip must read high and every code above it low, so a second flip, a repeated
    code or a scan that never flips fails.
    """
    codes = [int(code) for code in codes]
    if len(codes) != len(highs) or len(codes) < 2:
        raise MeasurementError(f"{len(codes)} codes against {len(highs)} decisions")
    if len(set(codes)) != len(codes):
        raise MeasurementError("a code was compared twice")
    order = sorted(range(len(codes)), key=lambda index: codes[index])
    ordered = [bool(highs[index]) for index in order]
    ranked = [codes[index] for index in order]
    if all(ordered) or not any(ordered):
        raise MeasurementError(f"out never flips over codes {ranked[0]} to {ranked[-1]}")
    if not ordered[0]:
        raise MeasurementError(f"out is low at code {ranked[0]}, below the threshold: the decision is inverted")
    edge = ordered.index(False)
    if any(ordered[edge:]) or not all(ordered[:edge]):
        pattern = "".join("1" if high else "0" for high in ordered)
        raise MeasurementError(f"out flips more than once over codes {ranked[0]} to {ranked[-1]} ({pattern})")
    if ranked[edge] - ranked[edge - 1] != 1:
        raise MeasurementError(f"the flip lies between codes {ranked[edge - 1]} and {ranked[edge]}, not adjacent")
    return ranked[edge - 1] + 0.5


def threshold(taps, code):
    """The threshold at a fractional code from the ladder's tap voltages by code, linear between taps."""
    below, above = math.floor(code), math.ceil(code)
    for tap in (below, above):
        if tap not in taps or not math.isfinite(taps[tap]):
            raise MeasurementError(f"no tap voltage for code {tap}")
    if below == above:
        return taps[below]
    return taps[below] + (code - below) * (taps[above] - taps[below])


def worst(values):
    """Key and value of the largest magnitude."""
    if not values:
        raise MeasurementError("no values to take the worst of")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{key}: {value!r} is not a number")
    key = max(values, key=lambda name: abs(values[name]))
    return key, values[key]


def spread(values):
    if not values:
        raise MeasurementError("no values to spread")
    numbers = list(values.values())
    if not all(math.isfinite(value) for value in numbers):
        raise MeasurementError("a value is not a number")
    return max(numbers) - min(numbers)


def settle_time(time, value, start, stop, tolerance, flat_span=1e-9):
    """Time after start until value stays within tolerance of its level at stop.

    The level at stop must itself be flat, within a quarter of the tolerance over the last flat_span, or the
    window was too short and the figure fails.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (tolerance > 0 and stop > start + flat_span):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s with tolerance {tolerance!r} cannot be read")
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise MeasurementError("the settling waveform is empty or broken")
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    window_time, window = time[inside], value[inside]
    final = float(np.interp(stop, time, value))
    tail = window[window_time >= stop - flat_span]
    if tail.size < 2 or np.ptp(tail) > 0.25 * tolerance:
        raise MeasurementError(f"the level still moves by {np.ptp(tail):.3g} over the last {flat_span:.3g} s "
                               f"before {stop:.4g} s")
    outside = np.abs(window - final) > tolerance
    if not outside.any():
        return 0.0
    last = int(np.flatnonzero(outside)[-1])
    if last + 1 >= window.size:
        raise MeasurementError("the level leaves the tolerance at the end of the window")

    # the crossing into the band, between the last sample outside and the next
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = abs(window[last] - final), abs(window[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - tolerance) / (e0 - e1) if e0 != e1 else t1
    return crossing - start


def mean_power(time, current, vdd, start, period, periods):
    """vdd times the mean current drawn from the supply over whole periods from start (W).

    current is the supply source's branch current, negative while it delivers, as ngspice gives it.
    """
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (periods >= 1 and period > 0):
        raise MeasurementError(f"{periods!r} periods of {period!r} s cannot be averaged")
    stop = start + periods * period
    if time.size < 2 or time.size != current.size or not np.all(np.isfinite(current)):
        raise MeasurementError("the supply current waveform is empty or broken")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    drawn = -np.interp(grid, time, current)
    mean = float(np.sum(0.5 * (drawn[1:] + drawn[:-1]) * np.diff(grid)) / (stop - start))
    if mean <= 0:
        raise MeasurementError(f"the supply delivers {mean:.4g} A on average: the current's sign is wrong")
    return vdd * mean


def ripple(time, value, start, period, periods):
    """Half the peak-to-peak of value over whole periods from start, after the straight line through the first
    and last periods' means is taken out, so that a level still settling slowly does not count as ripple."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (periods >= 2 and period > 0):
        raise MeasurementError(f"{periods!r} periods of {period!r} s cannot be read")
    stop = start + periods * period
    if time.size < 2 or time.size != value.size or not np.all(np.isfinite(value)):
        raise MeasurementError("the ripple waveform is empty or broken")
    if time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, not {start:.4g} to {stop:.4g} s")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 20 * periods:
        raise MeasurementError(f"only {inside.sum()} samples over {periods} periods")

    def mean(first):
        grid = np.concatenate([[first], time[(time > first) & (time < first + period)], [first + period]])
        level = np.interp(grid, time, value)
        return float(np.sum(0.5 * (level[1:] + level[:-1]) * np.diff(grid)) / period)

    early, late = mean(start), mean(stop - period)
    slope = (late - early) / (stop - start - period)
    line = early + slope * (time[inside] - start - 0.5 * period)
    return 0.5 * float(np.ptp(value[inside] - line))
