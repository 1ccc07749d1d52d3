#!/usr/bin/env python3
"""Filter preset from power-up to reset release in both ranges, at the corner's own trim code."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import preset, spiceio, trim  # noqa: E402
from vcocurve import run_deck, stdcell_spice, vco_curve  # noqa: E402

T_RAMP = 0.2e-6
T_RELEASE = 2e-6
T_STOP = 2.3e-6

# range bit, lock target at N = 29.5 and 59.5, band edges
CASES = {
    "low": dict(range_bit=0, target=118e6, band=(60e6, 120e6)),
    "high": dict(range_bit=1, target=238e6, band=(120e6, 240e6)),
}


def level(bit, supply):
    return f"pwl(0 0 {T_RAMP} {supply if bit else 0})"


def write_deck(path, range_bit, code, env):
    vdd = float(env["SIGNOFF_VDD"])
    vddd = float(env.get("SIGNOFF_VDDD", vdd))
    lines = [
        f"* preset, range {range_bit}, code {code}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {stdcell_spice()}",
        "",
        "* supplies from zero, the filter on its own source so its current can be read",
        f"vdda vdda_src 0 pwl(0 0 {T_RAMP} {vdd})",
        "rdda vdda_src vdda 0.5",
        f"vflt vflt_src 0 pwl(0 0 {T_RAMP} {vdd})",
        "rflt vflt_src vdd_flt 0.5",
        f"vddd vddd_src 0 pwl(0 0 {T_RAMP} {vddd})",
        "rddd vddd_src vddd 0.5",
        "vssa vssa 0 0",
        "vssd vssd 0 0",
        "",
        f"ibias ibias 0 pwl(0 0 {T_RAMP} 10u)",
        "ribias ibias 0 10meg",
        "",
        "* 4 MHz reference, 200 ps edges, 100 ohm",
        f"vref ref_src 0 pulse(0 {vdd} 0.25u 0.2n 0.2n 124.8n 250n)",
        "rref ref_src ref 100",
        "",
        f"vrst rst_src 0 pwl(0 0 {T_RELEASE} 0 {T_RELEASE + 0.1e-9} {vdd})",
        "rrst rst_src rst_n 100",
        f"vrange range_src 0 {level(range_bit, vdd)}",
        "rrange range_src range 1k",
        f"vtrim1 trim1_src 0 {level((code >> 1) & 1, vdd)}",
        "rtrim1 trim1_src trim1 1k",
        f"vtrim0 trim0_src 0 {level(code & 1, vdd)}",
        "rtrim0 trim0_src trim0 1k",
        "",
        "* the V2I replica output is left on its own net",
        "xbias ibias vdda vdda ib_v2i ib_pre nbias ncas pbias pcas vdda vssa bias",
        "xflt vpump vctrl rst_n ib_pre ref clk_div range vdd_flt vssa filter",
        "xv2i vctrl range trim1 trim0 ivco ib_v2i vdda vssa v2i",
        "xvco ivco ring vdda vssa vco",
        "xout ring clk_out vdda vssa outbuf",
        "xclk ring clk_div vddd vssd clkbuf",
        "xdivbuf div_in clk_div vddd vssd sg13g2_buf_2",
        "cw_ref ref vssa 15f",
        "cw_vctrl vctrl vssa 15f",
        "cw_vpump vpump vssa 20f",
        "cw_ring ring vssa 5f",
        "cw_clk clk_div vssd 10f",
        "cload clk_out vssa 200f",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk_out) v(xflt.vpre) v(xflt.c1top) v(vpump) v(vctrl) i(vflt)",
        f"tran 0.1n {T_STOP}",
        "wrdata preset.txt v(clk_out) v(xflt.vpre) v(xflt.c1top) v(vpump) v(vctrl) i(vflt)",
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def main():
    env = os.environ
    workdir = Path(env["SIGNOFF_DIR"])
    vdd = float(env["SIGNOFF_VDD"])
    results = {}
    for name, case in CASES.items():
        curves = {}
        for code in range(4):
            curves[code] = vco_curve(case["range_bit"], code, [0.35, 0.75], workdir / f"{name}_trim{code}")
        code, _ = trim.choose_code(curves, *case["band"])
        print(f"{name}_trim_code = {code}")

        folder = workdir / name
        folder.mkdir(parents=True, exist_ok=True)
        deck = folder / "preset.sp"
        write_deck(deck, case["range_bit"], code, env)
        run_deck(deck, folder / "preset.log")
        data = spiceio.read_wrdata(folder / "preset.txt")
        result = preset.evaluate(data, case["target"], vdd, T_RELEASE)
        results[name] = result
        for key in ("freq_pct", "after_pct", "err_mv", "vpre_v", "ripple_mv", "drive_ua"):
            print(f"{name}_{key} = {result[key]:.4g}")

    print(f"preset_freq_pct = {preset.furthest_from_window(r['freq_pct'] for r in results.values()):.3f}")
    print(f"preset_err_mv = {max(r['err_mv'] for r in results.values()):.3f}")


if __name__ == "__main__":
    main()
