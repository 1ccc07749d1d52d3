"""Edge times and frequency from transient waveforms."""

import numpy as np


def _check_series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("time and value must be 1-D arrays of one length")
    if t.size < 2:
        raise ValueError("need at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("samples must be finite")
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, v


def crossings(t, v, level, direction=+1):
    """Times where v crosses level, rising for direction +1 and falling for -1.

    Each time is interpolated linearly between the two samples around it.
    """
    if direction not in (+1, -1):
        raise ValueError("direction must be +1 or -1")
    t, v = _check_series(t, v)
    above = v >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = t[index], t[index + 1]
    v0, v1 = v[index], v[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def pulses(t, v, level):
    """Rising and falling crossings of every complete high pulse of v."""
    rises = crossings(t, v, level, +1)
    falls = crossings(t, v, level, -1)
    if rises.size == 0 or rises.size != falls.size or np.any(falls <= rises):
        raise ValueError(f"{rises.size} rising and {falls.size} falling crossings do not form pulses")
    if np.any(rises[1:] <= falls[:-1]):
        raise ValueError("pulses overlap")
    return rises, falls


def _check_edges(times, least=3):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size < least:
        raise ValueError(f"need at least {least} edge times")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError("edge times must be finite and increasing")
    return times


def lsq_frequency(times):
    """Least-squares frequency in Hz of a series of edges, one period apart."""
    times = _check_edges(times)
    index = np.arange(times.size)
    period = np.polyfit(index, times, 1)[0]
    return 1.0 / period


def frequency_between(times, start, stop):
    """Least-squares frequency of the edges that fall in [start, stop]."""
    times = _check_edges(times, least=1)
    inside = times[(times >= start) & (times <= stop)]
    if inside.size < 3:
        raise ValueError(f"fewer than three edges in {start:.3e} to {stop:.3e} s")
    return lsq_frequency(inside)


def window_errors(times, target, start, stop, window, step):
    """Relative frequency error of every window of length ``window`` that starts at
    start, start + step, ... and ends by ``stop``."""
    if window <= 0 or step <= 0 or stop - start < window:
        raise ValueError("windows do not fit between start and stop")
    count = int(np.floor((stop - start - window) / step + 1e-9)) + 1
    starts = start + step * np.arange(count)
    errors = np.array([frequency_between(times, s, s + window) / target - 1.0 for s in starts])
    return starts, errors


def worst_window_error(times, target, start, stop, window, step):
    """The largest |relative error| over the windows, and the start of its window."""
    starts, errors = window_errors(times, target, start, stop, window, step)
    worst = int(np.argmax(np.abs(errors)))
    return abs(errors[worst]), starts[worst]


def period_deviation(times, start, stop):
    """Rms and peak deviation of single periods from their mean, relative, over [start, stop]."""
    times = _check_edges(times, least=1)
    inside = times[(times >= start) & (times <= stop)]
    if inside.size < 3:
        raise ValueError("fewer than three edges in the span")
    periods = np.diff(inside)
    deviation = periods / periods.mean() - 1.0
    return float(np.sqrt(np.mean(deviation**2))), float(np.max(np.abs(deviation)))
