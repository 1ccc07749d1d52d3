#!/usr/bin/env python3
"""Band coverage: every trim code of both ranges at the window edges and at VDD."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import trim  # noqa: E402
from vcocurve import vco_curve  # noqa: E402

BANDS = {"low": (0, 60e6, 120e6), "high": (1, 120e6, 240e6)}


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for name, (range_bit, band_low, band_high) in BANDS.items():
        curves = {}
        ceiling = 0.0
        for code in range(4):
            f35, f75, ftop = vco_curve(range_bit, code, [0.35, 0.75, vdd], workdir / f"{name}{code}")
            curves[code] = (f35, f75)
            ceiling = max(ceiling, ftop)
            print(f"{name}{code}_f35_mhz = {f35 / 1e6:.3f}")
            print(f"{name}{code}_f75_mhz = {f75 / 1e6:.3f}")
            print(f"{name}{code}_fvdd_mhz = {ftop / 1e6:.3f}")
        code, margin = trim.choose_code(curves, band_low, band_high)
        print(f"{name}_margin_pct = {margin:.3f}")
        print(f"{name}_code = {code}")
        print(f"ceiling_{name}_mhz = {ceiling / 1e6:.3f}")


if __name__ == "__main__":
    main()
