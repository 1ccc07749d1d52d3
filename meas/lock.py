"""Figures of a closed-loop lock transient."""

import numpy as np

from meas import edges

FREF = 4e6
RELEASE = 2e-6
LIMIT = 1e-3
WINDOW = 8 / FREF
STEP = 1 / FREF
# reference cycles 97 to 128, counted from the bench's first rising ref edge
FIRST_REF_EDGE = 0.25e-6
SPAN = (FIRST_REF_EDGE + 96 / FREF, FIRST_REF_EDGE + 128 / FREF)
SETTLE_FROM = 24e-6
# output frequency from the preset, over the last half microsecond of reset
PRESET_SPAN = (RELEASE - 0.5e-6, RELEASE)
# supply current bench: 8 reference cycles, once locked at 240 MHz
IDD_SPAN = (FIRST_REF_EDGE + 56 / FREF, FIRST_REF_EDGE + 64 / FREF)

COLUMNS = ("clk_out", "vctrl", "div", "vpre", "vpump", "c1", "idda")


def _at(t, v, when):
    if not t[0] <= when <= t[-1]:
        raise ValueError(f"{when:.3e} s is outside the run")
    return float(np.interp(when, t, v))


def _mean(t, v, start, stop):
    if t[0] > start or t[-1] < stop:
        raise ValueError("the run does not cover the span")
    inside = (t > start) & (t < stop)
    tt = np.concatenate([[start], t[inside], [stop]])
    vv = np.concatenate([[_at(t, v, start)], v[inside], [_at(t, v, stop)]])
    return float(np.sum((vv[1:] + vv[:-1]) * np.diff(tt)) / 2 / (stop - start))


def split(data):
    """Time and named vectors from wrdata's (time, value) column pairs."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"expected {2 * len(COLUMNS)} columns")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise ValueError("time must not decrease")
    return t, {name: data[:, 2 * i + 1] for i, name in enumerate(COLUMNS)}


def lock_time(out_edges, target, stop):
    """Start of the first 8-cycle window after which no window misses the limit."""
    starts, errors = edges.window_errors(out_edges, target, RELEASE, stop, WINDOW, STEP)
    failing = np.nonzero(np.abs(errors) > LIMIT)[0]
    if failing.size == 0:
        return RELEASE
    if failing[-1] + 1 >= starts.size:
        return float("inf")
    return float(starts[failing[-1] + 1])


def evaluate(data, case, vdd):
    t, v = split(data)
    stop = case["stop"]
    if t[-1] < stop * 0.999:
        raise ValueError("the run ended early")
    target = FREF * (case["n_int"] + case["frac"] / 65536)
    out_edges = edges.crossings(t, v["clk_out"], vdd / 2, +1)
    div_edges = edges.crossings(t, v["div"], vdd / 2, +1)
    result = {"div_edges": int(np.sum(div_edges > RELEASE))}
    if case["name"] == "idd":
        result["analog_ua"] = -1e6 * _mean(t, v["idda"], *IDD_SPAN)
        result["idd_freq_err_pct"] = 100 * abs(edges.frequency_between(out_edges, *IDD_SPAN) / target - 1)
        return result
    result["analog_ua"] = -1e6 * _mean(t, v["idda"], *SPAN)
    result["freq_err_ppm"] = 1e6 * abs(edges.frequency_between(out_edges, *SPAN) / target - 1)
    worst, _ = edges.worst_window_error(out_edges, target, SETTLE_FROM, stop, WINDOW, STEP)
    settled = _mean(t, v["vctrl"], *SPAN)
    rms, peak = edges.period_deviation(out_edges, *SPAN)
    result.update({
        "preset_freq_pct": 100 * (edges.frequency_between(out_edges, *PRESET_SPAN) / target - 1),
        "settle_err_pct": 100 * worst,
        "vpre_release_v": _at(t, v["vpre"], RELEASE),
        "vctrl_release_v": _at(t, v["vctrl"], RELEASE),
        "c1_release_v": _at(t, v["c1"], RELEASE),
        "vctrl_settled_v": settled,
        "preset_above_lock_v": _at(t, v["vpre"], RELEASE) - settled,
        "lock_time_us": 1e6 * lock_time(out_edges, target, stop),
        "period_rms_pct": 100 * rms,
        "period_peak_pct": 100 * peak,
    })
    return result
