"""Frequency, lock, ripple, power and start-up measurements on sampled waveforms (SI units throughout)."""

from dataclasses import dataclass

import numpy as np

from . import MeteorError


def _series(t, *signals):
    t = np.asarray(t, dtype=float)
    signals = [np.asarray(x, dtype=float) for x in signals]
    if t.ndim != 1 or any(x.shape != t.shape for x in signals):
        raise MeteorError("time and signals must be 1-D arrays of one length")
    if t.size < 2 or np.any(np.diff(t) < 0):
        raise MeteorError("time must hold two or more non-decreasing points")
    if not all(np.isfinite(x).all() for x in (t, *signals)):
        raise MeteorError("time or signal holds a NaN or an infinity")
    return (t, *signals)


# Crossings and cycle count

def rising_crossings(t, x, level=0.0, hysteresis=0.0):
    """Times where x rises through level, linearly interpolated between samples.

    With a hysteresis h a crossing counts only on a passage from below level - h to above level + h,
    at the last time x passed level on the way, so noise near the level cannot add cycles.
    """
    t, x = _series(t, x)
    below, above = x < level - hysteresis, x > level + hysteresis
    marks = np.flatnonzero(below | above)
    rises = np.flatnonzero(below[marks[:-1]] & above[marks[1:]])
    if rises.size == 0:
        return np.empty(0)
    upward = np.flatnonzero((x[:-1] < level) & (x[1:] >= level))
    j = upward[np.searchsorted(upward, marks[rises + 1]) - 1]
    return t[j] + (level - x[j]) * (t[j + 1] - t[j]) / (x[j + 1] - x[j])


def period_frequencies(crossings):
    """(end time, frequency) of every period between consecutive crossings."""
    crossings = np.asarray(crossings, dtype=float)
    return crossings[1:], 1.0 / np.diff(crossings)


def cycle_count(crossings, times):
    """Phase in cycles at the given times, interpolated between crossings, NaN outside them."""
    crossings = np.asarray(crossings, dtype=float)
    times = np.asarray(times, dtype=float)
    if crossings.size < 2:
        raise MeteorError("a cycle count needs two or more crossings")
    count = np.interp(times, crossings, np.arange(crossings.size, dtype=float))
    # A window placed exactly on the first crossing can start a rounding error before it
    slack = 1e-6 * (crossings[-1] - crossings[0]) / (crossings.size - 1)
    return np.where((times >= crossings[0] - slack) & (times <= crossings[-1] + slack), count, np.nan)


def windowed_frequency(crossings, window, times=None):
    """Frequency averaged over the window of length window ending at each time.

    Without times it is given at its own breakpoints (every crossing, and every crossing plus the
    window) where the whole window lies inside the crossings. It is linear between them, so its
    extremes are among those points.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        return np.empty(0), np.empty(0)
    if times is None:
        first, last = crossings[0] + window, crossings[-1]
        times = np.unique(np.concatenate([crossings, crossings + window]))
        times = times[(times >= first) & (times <= last)]
    times = np.asarray(times, dtype=float)
    return times, (cycle_count(crossings, times) - cycle_count(crossings, times - window)) / window


def average_frequency(crossings, start, stop):
    """Cycles counted between start and stop, over stop - start. The crossings must span the window."""
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2 or start < crossings[0] or stop > crossings[-1] or stop <= start:
        raise MeteorError(f"no oscillation through the whole window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    counts = cycle_count(crossings, [start, stop])
    return (counts[1] - counts[0]) / (stop - start)


# Lock

@dataclass
class Lock:
    locked: bool
    time: float
    entry: float
    reason: str = ""


def lock(crossings, start, end, target, tolerance, window):
    """When the window-averaged frequency enters target within tolerance (a fraction) and stays there.

    time is measured from start (the enable edge). The run must hold the band for at least one more
    window after entry, and the oscillation must still run at end, or the result is not locked.
    """
    crossings = np.asarray(crossings, dtype=float)
    if crossings.size < 2:
        return Lock(False, np.nan, np.nan, "no oscillation")
    if end - crossings[-1] > 2.0 / target:
        return Lock(False, np.nan, np.nan, "oscillation stopped before the end of the run")
    times, frequency = windowed_frequency(crossings, window)
    if times.size < 2:
        return Lock(False, np.nan, np.nan, "run too short for one averaging window")
    error = frequency / target - 1.0
    outside = ~(np.abs(error) <= tolerance)
    if outside[-1]:
        return Lock(False, np.nan, np.nan, f"frequency off by {error[-1] * 100:+.3f}% at the end")
    if not outside.any():
        entry = times[0]
    else:
        k = np.flatnonzero(outside)[-1]
        edge = target * (1.0 + np.copysign(tolerance, error[k]))
        entry = times[k] + (edge - frequency[k]) * (times[k + 1] - times[k]) / (frequency[k + 1] - frequency[k])
    if times[-1] - entry < window:
        return Lock(False, np.nan, entry, "band entered less than one averaging window before the end")
    return Lock(True, entry - start, entry)


def peak_deviation(crossings, start, stop, window, target):
    """Signed largest deviation, in %, of the window-averaged frequency from target, over windows inside [start, stop]."""
    times, frequency = windowed_frequency(crossings, window)
    edges = np.array([start + window, stop])
    inside = (times > edges[0]) & (times < edges[1])
    if edges[0] >= edges[1] or times.size == 0 or times[0] > edges[0] or times[-1] < edges[1]:
        raise MeteorError(f"no oscillation through the whole window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    _, at_edges = windowed_frequency(crossings, window, edges)
    deviation = (np.concatenate([at_edges, frequency[inside]]) / target - 1.0) * 100.0
    if np.isnan(deviation).any():
        raise MeteorError("the frequency is undefined somewhere in the window")
    return deviation[np.argmax(np.abs(deviation))]


# Windows of a waveform

def _window(t, x, start, stop):
    """Samples of x within [start, stop], with interpolated end points."""
    t, x = _series(t, x)
    if not t[0] <= start < stop <= t[-1]:
        raise MeteorError(f"window {start * 1e9:.3f} to {stop * 1e9:.3f} ns lies outside the run "
                          f"({t[0] * 1e9:.3f} to {t[-1] * 1e9:.3f} ns)")
    inside = (t > start) & (t < stop)
    return (np.concatenate([[start], t[inside], [stop]]),
            np.concatenate([[np.interp(start, t, x)], x[inside], [np.interp(stop, t, x)]]))


def mean_value(t, x, start, stop):
    """Time average over [start, stop], trapezoidal, so uneven time steps weigh right."""
    times, values = _window(t, x, start, stop)
    return np.trapezoid(values, times) / (stop - start)


def peak_to_peak(t, x, start, stop):
    _, values = _window(t, x, start, stop)
    return values.max() - values.min()


def average_power(t, voltage, current, start, stop):
    """Power delivered by a voltage source, from its node voltage and its ngspice branch current.

    ngspice gives a source's branch current as flowing into its positive terminal, so a source that
    delivers power shows a negative current. The result is positive for a delivering source.
    """
    t, voltage, current = _series(t, voltage, current)
    return mean_value(t, -voltage * current, start, stop)


def rising_edge(t, x):
    """First time x rises through the middle of its range (an enable edge)."""
    t, x = _series(t, x)
    low, high = x.min(), x.max()
    if high - low <= 0:
        raise MeteorError("the signal never moves, so it has no rising edge")
    found = rising_crossings(t, x, (low + high) / 2)
    if found.size == 0:
        raise MeteorError("the signal never rises through its middle")
    return found[0]


# Settling and start-up

def entry_time(t, x, reference, low, high):
    """Time after reference from which x lies within [low, high] to the end, interpolated at the band edge."""
    t, x = _series(t, x)
    after = t >= reference
    if not after.any():
        raise MeteorError("no samples after the reference time")
    t, x = t[after], x[after]
    outside = (x < low) | (x > high)
    if outside[-1]:
        raise MeteorError(f"the signal ends outside [{low:.6g}, {high:.6g}]")
    if not outside.any():
        return t[0] - reference
    k = np.flatnonzero(outside)[-1]
    edge = low if x[k] < low else high
    return t[k] + (edge - x[k]) * (t[k + 1] - t[k]) / (x[k + 1] - x[k]) - reference


def settle_time(t, x, reference, fraction, final):
    """Time after reference when x enters and stays within fraction of final (a fraction, not %)."""
    band = abs(final) * fraction
    return entry_time(t, x, reference, final - band, final + band)


def _vertex(t, x, j):
    """Peak of the parabola through samples j - 1, j, j + 1, or x[j] when it does not curve down."""
    if j <= 0 or j >= x.size - 1:
        return x[j]
    (t0, t1, t2), (x0, x1, x2) = t[j - 1:j + 2], x[j - 1:j + 2]
    slope = (x1 - x0) / (t1 - t0)
    curve = ((x2 - x1) / (t2 - t1) - slope) / (t2 - t0)
    if curve >= 0:
        return x[j]
    peak_time = (t0 + t1) / 2 - slope / (2 * curve)
    return x0 + (peak_time - t0) * slope + (peak_time - t0) * (peak_time - t1) * curve


def envelope(t, x, hysteresis=0.0):
    """Peak amplitude of each cycle of an oscillation, half its maximum minus its minimum between rising crossings.

    Returns (cycle mid times, amplitudes). Peaks are refined by a parabola through the three samples
    around the extreme, so coarse sampling does not read low.
    """
    t, x = _series(t, x)
    crossings = rising_crossings(t, x, 0.0, hysteresis)
    bounds = np.searchsorted(t, crossings)
    amplitudes = []
    for first, last in zip(bounds[:-1], bounds[1:]):
        top = first + np.argmax(x[first:last + 1])
        bottom = first + np.argmin(x[first:last + 1])
        amplitudes.append((_vertex(t, x, top) + _vertex(t, -x, bottom)) / 2)
    return (crossings[:-1] + crossings[1:]) / 2, np.array(amplitudes)


def divider_start(t, clock, output, reference, level, tolerance=0.02, hysteresis=0.0, minimum_periods=4):
    """Time after reference from which every output period is two clock periods within tolerance, to the end."""
    t, clock, output = _series(t, clock, output)
    clock_edges = rising_crossings(t, clock, level, hysteresis)
    edges = rising_crossings(t, output, level, hysteresis)
    edges = edges[edges >= reference]
    if clock_edges.size < 2 or edges.size < 2:
        raise MeteorError("the clock or the divider output never toggles after the reference time")
    if t[-1] - edges[-1] > 4 * np.median(np.diff(clock_edges)):
        raise MeteorError("the divider output stops toggling before the end of the run")
    edges = edges[edges <= clock_edges[-1]]
    clocks = np.diff(cycle_count(clock_edges, edges))
    if clocks.size == 0:
        raise MeteorError("no divider period lies within the clock's edges")
    good = np.abs(clocks / 2.0 - 1.0) <= tolerance
    if not good[-1]:
        raise MeteorError(f"the last divider period is {clocks[-1]:.3f} clock periods, not 2")
    first = np.flatnonzero(~good)[-1] + 1 if (~good).any() else 0
    if good.size - first < minimum_periods:
        raise MeteorError(f"only {good.size - first} good divider periods at the end of the run")
    return edges[first] - reference
