#!/usr/bin/env python3
"""Closed-loop lock from power-up: trim search, then the whole synthesizer with the logic in d_cosim."""

import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import lock, spiceio, trim  # noqa: E402
from vcocurve import run_deck, vco_curve  # noqa: E402

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
T_RAMP = 0.2e-6
T_RELEASE = 2e-6

# range, integer, fraction, stop time, band edges
CASES = {
    "low": dict(range_bit=0, n_int=29, frac=32768, stop=34e-6, band=(60e6, 120e6)),
    "high": dict(range_bit=1, n_int=59, frac=32768, stop=34e-6, band=(120e6, 240e6)),
    "idd": dict(range_bit=1, n_int=60, frac=0, stop=32.25e-6, band=(120e6, 240e6)),
}

# least divider edges after release, against about 128 at 4 MHz
MIN_DIV_EDGES = 100


def level(bit, supply):
    return f"pwl(0 0 {T_RAMP} {supply if bit else 0})"


def write_deck(path, case, code, env):
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env.get("SIGNOFF_VDDD", vdd))
    so = ROOT / "build" / "logic" / "fracn_logic.so"
    if not so.exists():
        raise SystemExit(f"missing {so}: run make first")
    n_bits = [(case["n_int"] >> i) & 1 for i in range(5, -1, -1)]
    f_bits = [(case["frac"] >> i) & 1 for i in range(15, -1, -1)]
    n_names = [f"n_int{i}" for i in range(5, -1, -1)]
    f_names = [f"frac{i}" for i in range(15, -1, -1)]
    lines = [
        f"* lock {case['name']} at {env['SIGNOFF_CORNER']}",
        f".include {env['SIGNOFF_HEADER']}",
        "* Every VCO edge into the logic's bridge restarts the integrator at first order, which",
        "* triples the time points. Trapezoidal steps at reltol 5e-3 bring the run back to 20 to",
        "* 35 minutes, but they add numerical VCO phase noise, so the 8-cycle error reads high.",
        ".option method=trap reltol=5e-3",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'analog' / 'fracn.sp'}",
        f".include {ROOT / 'logic' / 'cosim.sp'}",
        f".include {STDCELL}",
        f".model fracn_logic_sim d_cosim simulation=\"{so}\" delay=100p",
        "",
        "* supplies ramp from zero through their source resistance",
        f"vdda vdda_src 0 pwl(0 0 {T_RAMP} {vdd})",
        "rdda vdda_src vdda 0.5",
        f"vddd vddd_src 0 pwl(0 0 {T_RAMP} {vddd})",
        "rddd vddd_src vddd 0.5",
        "vssa vssa 0 0",
        "vssd vssd 0 0",
        "",
        "* bias from the bench: 10 uA with 10 Mohm across",
        f"ibias ibias 0 pwl(0 0 {T_RAMP} 10u)",
        "ribias ibias 0 10meg",
        "",
        "* 4 MHz reference, 200 ps edges, 100 ohm",
        "vref ref_src 0 pulse(0 {vdd} 0.25u 0.2n 0.2n 124.8n 250n)".replace("{vdd}", str(vdd)),
        "rref ref_src ref 100",
        "",
        "* reset and static controls",
        f"vrst rst_src 0 pwl(0 0 {T_RELEASE} 0 {T_RELEASE + 0.1e-9} {vdd})",
        "rrst rst_src rst_n 100",
        f"vrange range_src 0 {level(case['range_bit'], vdd)}",
        "rrange range_src range 1k",
        f"vtrim1 trim1_src 0 {level((code >> 1) & 1, vdd)}",
        "rtrim1 trim1_src trim1 1k",
        f"vtrim0 trim0_src 0 {level(code & 1, vdd)}",
        "rtrim0 trim0_src trim0 1k",
        f"vlogic_rst lrst_src 0 pwl(0 0 {T_RELEASE} 0 {T_RELEASE + 0.1e-9} {vddd})",
        "rlogic_rst lrst_src lrst 100",
    ]
    for name, bit in zip(n_names + f_names, n_bits + f_bits):
        lines.append(f"v{name} {name} 0 {level(bit, vddd)}")
    lines += [
        "",
        "xdut vdda vssa vddd vssd ibias ref rst_n range trim1 trim0 clk_out vctrl clk_div div fracn",
        f"xlogic clk_div lrst {' '.join(n_names)} {' '.join(f_names)} div vddd vssd logic supply={vddd}",
        "cload clk_out 0 200f",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk_out) v(vctrl) v(div) v(xdut.vpre) v(xdut.vpump) v(xdut.xflt.c1top) i(vdda)",
        f"tran 1n {case['stop']}",
        "wrdata out.txt v(clk_out) v(vctrl) v(div) v(xdut.vpre) v(xdut.vpump) v(xdut.xflt.c1top) i(vdda)",
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def main():
    mode = sys.argv[1] if len(sys.argv) > 1 else ""
    if mode not in CASES:
        raise SystemExit("usage: lock.py low|high|idd")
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

    deck = workdir / "lock.sp"
    write_deck(deck, case, code, env)
    wall = time.time()
    run_deck(deck, workdir / "lock.log")
    print(f"sim_wall_s = {time.time() - wall:.1f}")

    data = spiceio.read_wrdata(workdir / "out.txt")
    result = lock.evaluate(data, case, vdd)
    if result["div_edges"] < MIN_DIV_EDGES:
        for key, value in result.items():
            if np.isfinite(value):
                print(f"{key} = {value:.6g}")
        raise SystemExit(f"only {result['div_edges']} divider edges after release, expected {MIN_DIV_EDGES} or more")

    if mode == "idd":
        print(f"analog_ua = {result['analog_ua']:.2f}")
        print(f"freq_err_ppm = {result['freq_err_ppm']:.2f}")
        print(f"div_edges = {result['div_edges']}")
        return
    for key in ("settle_err_pct", "freq_err_ppm", "vpre_release_v", "vctrl_release_v", "c1_release_v",
                "vctrl_settled_v", "preset_above_lock_v", "div_edges", "period_rms_pct",
                "period_peak_pct", "analog_ua"):
        print(f"{key} = {result[key]:.6g}")

    # a loop still outside 0.1% in its last window has no lock time to print
    locked = np.isfinite(result["lock_time_us"])
    print(f"locked = {int(locked)}")
    if locked:
        print(f"lock_time_us = {result['lock_time_us']:.6g}")


if __name__ == "__main__":
    main()
