"""Figures of the filter preset at reset release."""

import numpy as np

from meas import edges

FREF = 4e6
COLUMNS = ("clk_out", "vpre", "c1", "vpump", "vctrl", "idd")
WINDOW = (0.0, 15.0)


def split(data):
    """Time and named vectors from wrdata's (time, value) column pairs."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"expected {2 * len(COLUMNS)} columns")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}


def _at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:.3e} s is outside the run")
    return float(np.interp(when, t, v))


def _span(t, v, start, stop):
    if t[0] > start or t[-1] < stop:
        raise ValueError("the run does not cover the span")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    vv = np.concatenate([[_at(t, v, start)], v[inside], [_at(t, v, stop)]])
    return tt, vv


def mean(t, v, start, stop):
    tt, vv = _span(t, v, start, stop)
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (stop - start))


def evaluate(data, target, vdd, release):
    """Frequency against target over the last reference cycle before release and just after
    it, in percent, and the filter's distance from the preset level at release in mV.

    The preset level is the mean of vpre over the last reference cycle, because the
    integrator steps once each half cycle."""
    t, v = split(data)
    if t[-1] < release + 0.25e-6:
        raise ValueError("the run ended before the span after release")
    rising = edges.crossings(t, v["clk_out"], vdd / 2, +1)
    before = edges.frequency_between(rising, release - 1 / FREF, release)
    after = edges.frequency_between(rising, release + 0.05e-6, release + 0.25e-6)

    start = release - 1 / FREF
    level = mean(t, v["vpre"], start, release)
    _, cycle = _span(t, v["vpre"], start, release)
    when = release - 10e-9
    error = max(abs(_at(t, v["c1"], when) - level), abs(_at(t, v["vpump"], when) - level))
    return {
        "freq_pct": 100 * (before / target - 1),
        "after_pct": 100 * (after / target - 1),
        "err_mv": 1e3 * error,
        "vpre_v": level,
        "ripple_mv": 1e3 * float(cycle.max() - cycle.min()),
        "drive_ua": -1e6 * mean(t, v["idd"], 0.2e-6, release - 0.1e-6),
    }


def furthest_from_window(values, window=WINDOW):
    """The value furthest from the middle of the window, so one figure judges every case."""
    values = [float(value) for value in values]
    if not values:
        raise ValueError("no values")
    if not all(np.isfinite(values)):
        raise ValueError("values must be finite")
    middle = (window[0] + window[1]) / 2
    return max(values, key=lambda value: abs(value - middle))
