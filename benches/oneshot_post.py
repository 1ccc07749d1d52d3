"""One-shot width and end margin from the waveforms that benches/oneshot.sp wrote."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from meas.edges import pulses  # noqa: E402
from meas.spiceio import read_wrdata  # noqa: E402

WIDTH_WINDOW_NS = (60.0, 100.0)
PAIR_WINDOW = 2e-9


def oneshot_timing(t, ref, off, offb, level):
    """Width of every pulse (s) and its end against the fall of the ref pulse that fired it (s).

    A pulse runs from off rising to the later of off falling and offb rising,
    all at ``level``. Every ref pulse must fire exactly one pulse that starts
    inside it.
    """
    ref_rise, ref_fall = pulses(t, ref, level)
    off_rise, off_fall = pulses(t, off, level)
    offb_fall, offb_rise = pulses(t, -np.asarray(offb, dtype=float), -level)
    if off_rise.size != ref_rise.size or offb_fall.size != ref_rise.size:
        raise ValueError(f"{ref_rise.size} ref pulses fired {off_rise.size} off and {offb_fall.size} offb pulses")
    if np.any(np.abs(off_rise - offb_fall) > PAIR_WINDOW) or np.any(np.abs(off_fall - offb_rise) > PAIR_WINDOW):
        raise ValueError("off and offb do not switch together")
    if np.any(off_rise < ref_rise) or np.any(off_rise > ref_fall):
        raise ValueError("a pulse does not start inside its ref pulse")
    end = np.maximum(off_fall, offb_rise)
    return end - off_rise, ref_fall - end


def worst_width(widths, window=WIDTH_WINDOW_NS):
    """The width with the least margin to either end of the window."""
    widths = np.asarray(widths, dtype=float)
    if widths.ndim != 1 or widths.size == 0:
        raise ValueError("no pulse widths")
    margin = np.minimum(widths - window[0], window[1] - widths)
    return float(widths[np.argmin(margin)])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "oneshot_edges.txt")
    data = read_wrdata(path)
    if data.shape[1] != 5:
        raise ValueError(f"{path}: expected time, ref, off, offb and vdda columns")
    t, ref, off, offb, vdda = data.T
    widths, margins = oneshot_timing(t, ref, off, offb, 0.5 * float(np.mean(vdda)))
    print(f"width_ns = {worst_width(widths * 1e9):.3f}")
    print(f"width_min_ns = {widths.min() * 1e9:.3f}")
    print(f"width_max_ns = {widths.max() * 1e9:.3f}")
    print(f"end_margin_ns = {margins.min() * 1e9:.3f}")


if __name__ == "__main__":
    main()
