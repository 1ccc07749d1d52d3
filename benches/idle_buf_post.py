"""Follower phase margin from the loop-gain sweeps that benches/idle_buf.sp wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from meas.loopbreak import margins  # noqa: E402
from meas.spiceio import read_wrdata  # noqa: E402

STATES = ("idle", "up", "dn", "off")
LEVELS = ("0.35", "0.55", "0.75")


def read_loop(path):
    """Frequency and complex loop gain from a wrdata file of one complex vector."""
    data = read_wrdata(path)
    if data.shape[1] != 3:
        raise ValueError(f"{path}: expected frequency, real and imaginary columns")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def least_margin(results):
    """The case with the least phase margin, from {case: (unity_hz, margin_deg)}."""
    if not results:
        raise ValueError("no loop-gain cases")
    return min(results, key=lambda case: results[case][1])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = {}
    for state in STATES:
        for level in LEVELS:
            path = os.path.join(folder, f"loop_{state}_{level}.txt")
            results[(state, level)] = margins(*read_loop(path))

    worst = least_margin(results)
    print(f"pm_deg = {results[worst][1]:.2f}")
    for (state, level), (unity_hz, pm) in results.items():
        tag = f"{state}_{level.replace('0.', '0')}"
        print(f"pm_{tag}_deg = {pm:.2f}")
        print(f"ugf_{tag}_mhz = {unity_hz / 1e6:.3f}")


if __name__ == "__main__":
    main()
