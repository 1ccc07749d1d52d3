#!/usr/bin/env python3
"""Control voltage and 8-cycle frequency error of one lock run, as a small PNG."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import edges, lock, spiceio  # noqa: E402


def traces(out_txt, target, vdd):
    """Time and vctrl, and the start and relative error of every 8-cycle window after release."""
    t, v = lock.split(spiceio.read_wrdata(out_txt))
    out_edges = edges.crossings(t, v["clk_out"], vdd / 2, +1)
    starts, errors = edges.window_errors(out_edges, target, lock.RELEASE, t[-1], lock.WINDOW, lock.STEP)
    return t, v["vctrl"], starts, errors


def plot(out_txt, png, target, vdd, title):
    t, vctrl, starts, errors = traces(out_txt, target, vdd)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(t * 1e6, vctrl, linewidth=0.6)
    top.set_ylabel("vctrl (V)")
    top.set_title(title, fontsize=9)
    bottom.plot(starts * 1e6, 100 * np.abs(errors), ".", markersize=3)
    bottom.axhline(100 * lock.LIMIT, color="tab:red", linewidth=0.8)
    bottom.axvline(lock.SETTLE_FROM * 1e6, color="gray", linewidth=0.8, linestyle=":")
    bottom.set_yscale("log")
    bottom.set_ylabel("8-cycle error (%)")
    bottom.set_xlabel("time (us)")
    figure.tight_layout()
    figure.savefig(png)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("out_txt", type=Path, help="out.txt of a lock run")
    parser.add_argument("png", type=Path)
    parser.add_argument("--target-mhz", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", required=True, help="names the run")
    args = parser.parse_args()
    plot(args.out_txt, args.png, args.target_mhz * 1e6, args.vdd, args.title)


if __name__ == "__main__":
    main()
