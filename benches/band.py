#!/usr/bin/env python3
"""Band coverage: every trim code of both ranges at the window edges and at VDD."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import trim  # noqa: E402
from vcocurve import vco_curve  # noqa: E402

# range bit, band edges, lock target with its division ratio, band bottom's ratio
BANDS = {
    "low": (0, 60e6, 120e6, 118e6, 29.5, 15),
    "high": (1, 120e6, 240e6, 238e6, 59.5, 30),
}
COARSE = [0.35, 0.75]
STEP = 0.02

# The plan's 1x loop gain is Icp R1 Kvco/N with Icp 20 uA, R1 4.8 kohm and Kvco/N 10.17 MHz/V.
# The filter's R1 is 3.84 kohm (analog/filter.sp), so the Kvco/N of the 1x gain is larger by
# 4.8/3.84.
PLAN_R1 = 4.8e3
FILTER_R1 = 3.84e3
UNIT_GAIN = 10.17e6 * PLAN_R1 / FILTER_R1


def control_for(vctrls, freqs, target):
    """Control voltage where the piecewise-linear curve through the rising points reaches target."""
    vctrls, freqs = trim.rising_part(vctrls, freqs, 2)
    if not freqs[0] <= target <= freqs[-1]:
        raise ValueError(f"{target / 1e6:.1f} MHz lies outside {freqs[0] / 1e6:.1f} to {freqs[-1] / 1e6:.1f} MHz")
    return float(np.interp(target, freqs, vctrls))


def loop_gain(f_below, f_above, step, ratio):
    """Kvco in Hz/V from two frequencies step volts apart, and the loop gain at ratio N."""
    if not (np.isfinite(f_below) and np.isfinite(f_above)):
        raise ValueError("frequencies must be finite")
    if step <= 0 or ratio <= 0:
        raise ValueError("step and ratio must be positive")
    kvco = (f_above - f_below) / step
    if kvco <= 0:
        raise ValueError(f"curve falls between {f_below / 1e6:.3f} and {f_above / 1e6:.3f} MHz")
    return kvco, kvco / (ratio * UNIT_GAIN)


def band(name, workdir, vdd):
    range_bit, band_low, band_high, target, ratio, bottom_ratio = BANDS[name]
    levels = COARSE + [vdd]
    edges, points = {}, {}
    ceiling = 0.0
    for code in range(4):
        freqs = vco_curve(range_bit, code, levels, workdir / f"{name}{code}")
        edges[code] = (freqs[0], freqs[1])
        points[code] = freqs
        ceiling = max(ceiling, freqs[-1])
        print(f"{name}{code}_f35_mhz = {freqs[0] / 1e6:.3f}")
        print(f"{name}{code}_f75_mhz = {freqs[1] / 1e6:.3f}")
        print(f"{name}{code}_fvdd_mhz = {freqs[2] / 1e6:.3f}")
    code, margin = trim.choose_code(edges, band_low, band_high)
    print(f"{name}_margin_pct = {margin:.3f}")
    print(f"{name}_code = {code}")
    print(f"ceiling_{name}_mhz = {ceiling / 1e6:.3f}")

    # slope at the lock target and the band bottom, at the chosen code
    try:
        at_target = control_for(levels, points[code], target)
        at_bottom = control_for(levels, points[code], band_low)
    except ValueError as error:
        print(f"{name}: no loop gain at code {code}: {error}", file=sys.stderr)
        return
    half = STEP / 2
    fine = vco_curve(range_bit, code, [at_bottom - half, at_bottom + half, at_target - half, at_target + half],
                     workdir / f"{name}{code}_slope")
    kvco, gain = loop_gain(fine[2], fine[3], STEP, ratio)
    print(f"{name}_vctrl_target_v = {at_target:.4f}")
    print(f"{name}_f_target_mhz = {(fine[2] + fine[3]) / 2e6:.3f}")
    print(f"{name}_kvco_target_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"{name}_g_target = {gain:.3f}")
    kvco, gain = loop_gain(fine[0], fine[1], STEP, bottom_ratio)
    print(f"{name}_vctrl_bottom_v = {at_bottom:.4f}")
    print(f"{name}_f_bottom_mhz = {(fine[0] + fine[1]) / 2e6:.3f}")
    print(f"{name}_kvco_bottom_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"{name}_g_bottom = {gain:.3f}")


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name in BANDS:
        band(name, workdir, vdd)


if __name__ == "__main__":
    main()
