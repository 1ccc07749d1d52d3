"""PFD reset delay and output crossing skew from the waveforms that benches/pfd.sp wrote."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from meas.edges import pulses  # noqa: E402
from meas.spiceio import read_wrdata  # noqa: E402

DELAY_WINDOW_PS = (250.0, 500.0)
PAIR_WINDOW = 1e-9
CYCLE_WINDOW = 20e-9


def _pair_skew(rises, falls, rises_bar, falls_bar, name):
    """Largest |output - complement| over both edges, with the complement pulsing low."""
    if rises.size != rises_bar.size:
        raise ValueError(f"{name} and its complement have {rises.size} and {rises_bar.size} pulses")
    set_skew = np.abs(rises - falls_bar)
    clear_skew = np.abs(falls - rises_bar)
    if np.any(set_skew > PAIR_WINDOW) or np.any(clear_skew > PAIR_WINDOW):
        raise ValueError(f"{name} and its complement do not switch together")
    return float(max(set_skew.max(), clear_skew.max()))


def pfd_timing(t, up, upb, dn, dnb, level):
    """Reset delays of every cycle (s) and the largest crossing skew (s).

    A cycle's reset delay runs from the later of the UP and DN rising crossings
    to the earlier of their falling crossings, all at ``level``.
    """
    up_rise, up_fall = pulses(t, up, level)
    dn_rise, dn_fall = pulses(t, dn, level)
    upb_fall, upb_rise = pulses(t, -np.asarray(upb, dtype=float), -level)
    dnb_fall, dnb_rise = pulses(t, -np.asarray(dnb, dtype=float), -level)
    skew = max(_pair_skew(up_rise, up_fall, upb_rise, upb_fall, "UP"),
               _pair_skew(dn_rise, dn_fall, dnb_rise, dnb_fall, "DN"))
    if up_rise.size != dn_rise.size or np.any(np.abs(up_rise - dn_rise) > CYCLE_WINDOW):
        raise ValueError("UP and DN do not both set in every cycle")
    delays = np.minimum(up_fall, dn_fall) - np.maximum(up_rise, dn_rise)
    if np.any(delays <= 0):
        raise ValueError("an output clears before the other one sets")
    return delays, skew


def worst_delay(delays, window=DELAY_WINDOW_PS):
    """The delay with the least margin to either end of the window."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size == 0:
        raise ValueError("no reset delays")
    margin = np.minimum(delays - window[0], window[1] - delays)
    return float(delays[np.argmin(margin)])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "pfd_edges.txt")
    data = read_wrdata(path)
    if data.shape[1] != 6:
        raise ValueError(f"{path}: expected time, up, upb, dn, dnb and vdda columns")
    t, up, upb, dn, dnb, vdda = data.T
    delays, skew = pfd_timing(t, up, upb, dn, dnb, 0.5 * float(np.mean(vdda)))
    delays_ps = delays * 1e12
    print(f"reset_delay_ps = {worst_delay(delays_ps):.2f}")
    print(f"reset_delay_min_ps = {delays_ps.min():.2f}")
    print(f"reset_delay_max_ps = {delays_ps.max():.2f}")
    print(f"skew_ps = {skew * 1e12:.2f}")


if __name__ == "__main__":
    main()
