"""Preset follower phase margin from the loop-gain sweeps that benches/preset_buf.sp wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from meas.loopbreak import margins  # noqa: E402
from meas.spiceio import read_wrdata  # noqa: E402

LEVELS = ("035", "045", "055", "065", "075")


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    results = {}
    for level in LEVELS:
        path = os.path.join(folder, f"loop_{level}.txt")
        data = read_wrdata(path)
        if data.shape[1] != 3:
            raise ValueError(f"{path}: expected frequency, real and imaginary columns")
        results[level] = margins(data[:, 0], data[:, 1] + 1j * data[:, 2])

    print(f"pm_deg = {min(pm for _, pm in results.values()):.2f}")
    for level in LEVELS:
        unity_hz, pm = results[level]
        print(f"pm_{level}_deg = {pm:.2f}")
        print(f"ugf_{level}_mhz = {unity_hz / 1e6:.3f}")


if __name__ == "__main__":
    main()
