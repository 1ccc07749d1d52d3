#!/usr/bin/env python3
"""Closed-loop lock from power-up: trim search, then the whole synthesizer with the logic in d_cosim."""

import os
import shutil
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import lock, spiceio, trim  # noqa: E402
from band import FILTER_R1  # noqa: E402
from vcocurve import run_deck, stdcell_spice, vco_curve  # noqa: E402

# range, integer, fraction, stop time, band edges
# The bottom cases lock at the lowest integer word of each range (62 and 122 MHz), where
# N is half that at the top and the loop gain about twice.
CASES = {
    "low": dict(range_bit=0, n_int=29, frac=32768, stop=32.5e-6, band=(60e6, 120e6)),
    "high": dict(range_bit=1, n_int=59, frac=32768, stop=32.5e-6, band=(120e6, 240e6)),
    "low_bottom": dict(range_bit=0, n_int=15, frac=32768, stop=32.5e-6, band=(60e6, 120e6)),
    "high_bottom": dict(range_bit=1, n_int=30, frac=32768, stop=32.5e-6, band=(120e6, 240e6)),
    "idd": dict(range_bit=1, n_int=60, frac=0, stop=lock.IDD_SPAN[1] + 0.05e-6, band=(120e6, 240e6)),
}

# Integration. The reference is gear at reltol 2e-4 with xtrtol 7 (make lock). A whole run
# cannot hold its 13 lock transients at that cost, so it asks for FRACN_LOCK_SETTING=whole
# (make test). Trapezoidal steps at reltol 2e-3 read lock_low at tt 70 ppm from the
# reference's 8-cycle error, and lock_high at tt at 0.032%, where reltol 5e-3 read 0.06 to
# 0.20% (doc/failures.rst). Every corner run takes 2e-3 but lock_high at ss_cold: at 5e-3
# freq_low read 356 ppm at ff_hot against 7.5 ppm at 2e-3, and lock_high at ff_hot 0.21%
# against 0.048%. The mismatch samples, lock_high at ss_cold and the supply-current run stay
# at 5e-3 to fit the CI time: the samples feed only the 32-cycle rows, the high band is not
# reached at ss_cold, and the supply current does not depend on the VCO's phase.
REFERENCE = dict(method="gear", reltol=2e-4, xtrtol=7)
TRAP_2E3 = dict(method="trap", reltol=2e-3, xtrtol=1)
TRAP_5E3 = dict(method="trap", reltol=5e-3, xtrtol=1)


def whole_run_setting(mode, corner, seed):
    """Integration setting of one lock run in the whole run."""
    if seed:
        return TRAP_5E3
    if mode in ("low", "low_bottom", "high_bottom") or (mode == "high" and corner != "ss_cold"):
        return TRAP_2E3
    return TRAP_5E3


def setting_for(name, mode, env):
    if name == "clean":
        return REFERENCE
    if name == "whole":
        return whole_run_setting(mode, env["SIGNOFF_CORNER"], env.get("SIGNOFF_SEED", ""))
    raise SystemExit(f"FRACN_LOCK_SETTING must be clean or whole, not {name!r}")


# Trapezoidal steps can stop with "Timestep too small" (a mismatch sample of lock_low did at
# 20 us), and a deck that stopped did so at the same time when run again. Such a run is
# repeated first at 0.8 times its reltol, a slightly tighter setting of the same method
# that takes other steps, and, should that stop too, with gear at reltol 1e-3 and xtrtol 7,
# which read the 32-cycle frequency within 9 ppm of the reference on lock_low at tt but the
# 8-cycle error at 0.25%, and took 1.4 times the points of trapezoidal steps at 5e-3. The
# bench prints which run it kept.
FALLBACK = dict(method="gear", reltol=1e-3, xtrtol=7)
RETRY_RELTOL = 0.8


def attempts(setting):
    """The settings to run in turn while a run stops with "Timestep too small"."""
    return [setting, dict(setting, reltol=setting["reltol"] * RETRY_RELTOL), FALLBACK]


# least share of the divider edges that 4 MHz gives after release
MIN_DIV_SHARE = 0.8

# pump current and filter resistor of the printed crossover, at their nominal size
ICP = 20e-6
R1 = FILTER_R1


def run_lock(workdir, case, code, env, setting):
    """Run the lock deck, retrying a run that stops with "Timestep too small"; the index
    into attempts() of the run kept, and its setting."""
    *retries, last = attempts(setting)
    for fallback, current in enumerate(retries):
        write_params(workdir / "lock.params", case, code, env, current)
        try:
            run_deck(workdir / "lock.sp", workdir / "lock.log")
            return fallback, current
        except RuntimeError:
            text = (workdir / "lock.log").read_text(errors="replace")
            if "Timestep too small" not in text:
                raise
            (workdir / "lock.log").rename(workdir / f"lock_stopped{fallback}.log")
    write_params(workdir / "lock.params", case, code, env, last)
    run_deck(workdir / "lock.sp", workdir / "lock.log")
    return len(retries), last


def write_params(path, case, code, env, setting):
    so = ROOT / "build" / "logic" / "fracn_logic_netlist.so"
    if not so.exists():
        raise SystemExit(f"missing {so}: run make first")
    words = {f"n{i}": (case["n_int"] >> i) & 1 for i in range(6)}
    words |= {f"f{i}": (case["frac"] >> i) & 1 for i in range(16)}
    vdd = float(env["SIGNOFF_VDD"])
    lines = [
        f"* lock {case['name']} at {env['SIGNOFF_CORNER']}, trim code {code}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'analog' / 'fracn.sp'}",
        f".include {ROOT / 'logic' / 'cosim.sp'}",
        f".include {stdcell_spice()}",
        f".model fracn_logic_sim d_cosim simulation=\"{so}\" delay=100p",
        f".option method={setting['method']} reltol={setting['reltol']:g}",
        f".param vdd={vdd} vddd={float(env.get('SIGNOFF_VDDD', vdd))}",
        f".param range_bit={case['range_bit']} trim1={(code >> 1) & 1} trim0={code & 1}",
        ".param " + " ".join(f"{name}={bit}" for name, bit in words.items()),
        f".param tstop={case['stop']:.4e} xtrtol={setting['xtrtol']}",
        ".csparam tstop=tstop xtrtol=xtrtol",
    ]
    path.write_text("\n".join(lines) + "\n")


def kvco(range_bit, code, vctrl, workdir):
    """VCO gain in Hz/V at the settled control voltage, from 20 mV either side."""
    low, high = vco_curve(range_bit, code, [vctrl - 0.02, vctrl + 0.02], workdir)
    return (high - low) / 0.04


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in CASES:
        raise SystemExit("usage: lock.py " + "|".join(CASES))
    case = dict(CASES[mode], name=mode)
    env = os.environ
    workdir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])

    # trim search at this corner
    curves = {}
    for code in range(4):
        curves[code] = vco_curve(case["range_bit"], code, [0.35, 0.75], workdir / f"trim{code}")
    code, margin = trim.choose_code(curves, *case["band"])
    print(f"trim_code = {code}")
    print(f"trim_margin_pct = {margin:.3f}")

    shutil.copy(ROOT / "benches" / "lock.sp", workdir / "lock.sp")
    name = env.get("FRACN_LOCK_SETTING", "clean")
    setting = setting_for(name, mode, env)
    print(f"clean_setting = {int(setting == REFERENCE)}")
    wall = time.time()
    fallback, current = run_lock(workdir, case, code, env, setting)
    # 0: the setting asked for; 1: its retry at a smaller reltol; 2: the gear fallback
    print(f"fallback_setting = {fallback}")
    print(f"trap_reltol = {current['reltol'] if current['method'] == 'trap' else 0:g}")
    print(f"sim_wall_s = {time.time() - wall:.1f}")

    data = spiceio.read_wrdata(workdir / "out.txt")
    result = lock.evaluate(data, case, vdd)
    least = int(MIN_DIV_SHARE * (case["stop"] - lock.RELEASE) * lock.FREF)
    if result["div_edges"] < least:
        for key, value in result.items():
            if np.isfinite(value):
                print(f"{key} = {value:.6g}")
        raise SystemExit(f"only {result['div_edges']} divider edges after release, expected {least} or more")

    if mode == "idd":
        if result["idd_freq_err_pct"] > 0.1:
            raise SystemExit(f"the output is {result['idd_freq_err_pct']:.3f}% off 240 MHz where the current is read")
        for key in ("analog_ua", "idd_freq_err_pct", "div_edges"):
            print(f"{key} = {result[key]:.6g}")
        return
    for key in ("settle_err_pct", "freq_err_ppm", "preset_freq_pct", "vpre_release_v", "vctrl_release_v", "c1_release_v",
                "vctrl_settled_v", "preset_above_lock_v", "div_edges", "period_rms_pct",
                "period_peak_pct", "analog_ua"):
        print(f"{key} = {result[key]:.6g}")

    # a loop still outside 0.1% in its last window has no lock time to print
    locked = np.isfinite(result["lock_time_us"])
    print(f"locked = {int(locked)}")
    if locked:
        print(f"lock_time_us = {result['lock_time_us']:.6g}")

    # loop gain at the settled control voltage
    gain = kvco(case["range_bit"], code, result["vctrl_settled_v"], workdir / "kvco")
    n_ratio = case["n_int"] + case["frac"] / 65536
    print(f"kvco_mhz_per_v = {gain / 1e6:.4g}")
    print(f"crossover_khz = {ICP * R1 * gain / (2 * np.pi * n_ratio) / 1e3:.4g}")


if __name__ == "__main__":
    main()
