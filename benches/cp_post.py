"""Pump figures from the sweeps that benches/cp.sp wrote."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from meas.pump import pump_figures  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    paths = [os.path.join(folder, f"cp_{state}.txt") for state in ("idle", "up", "dn", "off")]
    figures = pump_figures(*paths)
    for name in ("mismatch_pct", "up_ua", "dn_ua", "off_ua"):
        print(f"{name} = {figures[name]:.4f}")


if __name__ == "__main__":
    main()
