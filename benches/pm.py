#!/usr/bin/env python3
"""Loop phase margin over both bands at the corner, from the blocks' own runs."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import phasemargin, pump, spiceio, trim  # noqa: E402
from band import BANDS, control_for  # noqa: E402
from vcocurve import run_deck, vco_curve  # noqa: E402

FREF = 4e6
DELAY = 0.5 / FREF
POINTS = 16

# VCO curve at the chosen code, read past both window edges
CURVE = np.round(np.arange(0.325, 0.8001, 0.025), 3)

# filter sweep
AC_START = 1e3
AC_STOP = 100e6
AC_PER_DECADE = 40


def band_points(band_low, band_high):
    """Output frequencies of one band, both edges included."""
    return np.linspace(band_low, band_high, POINTS)


def pick_code(range_bit, band_low, band_high, workdir):
    curves = {}
    for code in range(4):
        curves[code] = vco_curve(range_bit, code, [0.35, 0.75], workdir / f"trim{code}")
    return trim.choose_code(curves, band_low, band_high)


def deck_head(title, env):
    return [f"* {title}", f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}", ""]


def up_current(workdir, env):
    """vpump grid and the UP current into vpump against it, from the pump bench's own deck."""
    workdir.mkdir(parents=True, exist_ok=True)
    body = (ROOT / "benches" / "cp.sp").read_text().splitlines()
    if not body or not body[0].startswith("*") or body[-1].strip().lower() != ".end":
        raise RuntimeError("benches/cp.sp has lost its title line or its .end")
    deck = workdir / "pump.sp"
    deck.write_text("\n".join(deck_head("pm: pump currents against vpump", env) + body[1:]) + "\n")
    for state in ("idle", "up", "dn", "off"):
        stale = workdir / f"cp_{state}.txt"
        if stale.exists():
            stale.unlink()
    run_deck(deck, workdir / "pump.log")
    sweeps = [pump.read_sweep(workdir / f"cp_{state}.txt") for state in ("idle", "up", "dn", "off")]
    vpump = sweeps[0][0]
    for other, _ in sweeps[1:]:
        if other.shape != vpump.shape or np.max(np.abs(other - vpump)) > 1e-9:
            raise RuntimeError("the pump sweeps do not share one vpump grid")
    i_up = pump.branch_currents(*(current for _, current in sweeps))[0]
    return vpump, i_up


def current_at(vpump, i_up, level):
    if not vpump[0] <= level <= vpump[-1]:
        raise ValueError(f"vpump {level:.3f} V lies outside the pump sweep, {vpump[0]:.2f} to {vpump[-1]:.2f} V")
    current = float(np.interp(level, vpump, i_up))
    if current <= 0:
        raise ValueError(f"UP current {current:.3g} A at {level:.3f} V is not positive")
    return current


def write_filter_deck(path, range_bit, code, levels, env):
    vdd = float(env["SIGNOFF_VDD"])
    bits = {"range": range_bit, "trim1": (code >> 1) & 1, "trim0": code & 1}
    lines = deck_head(f"pm: filter transimpedance, range {range_bit}, code {code}", env) + [
        "vdda vdda 0 {vdd}",
        "ibias ibias 0 10u",
        "xbias ibias vdda ib_buf ib_v2i ib_pre nbias ncas pbias pcas vdda 0 bias",
        "vrst rst_src 0 {vdd}",
        "rrst rst_src rst_n 1k",
        "",
        "* filter as in the top level, preset off, V2I and idle follower as loads",
        "xflt vpump vctrl vpre rst_n ib_pre vdda 0 filter",
        "xv2i vctrl range trim1 trim0 vdda vpre ib_v2i vdda 0 v2i",
        "xbuf vpump vidle vidle ib_buf vdda 0 idlebuf",
        "cw_vpump vpump 0 20f",
        "cw_vctrl vctrl 0 15f",
        "cw_vidle vidle 0 20f",
        "",
    ]
    for name, bit in bits.items():
        lines.append(f"v{name} {name}_src 0 {vdd if bit else 0}")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += [
        "",
        "* vpump has no DC path of its own, so 10 Gohm holds the operating point. It is",
        "* far above the filter's impedance at the lowest frequency of the sweep.",
        f"vhold hold 0 {levels[0]:.4f}",
        "rhold hold vpump 10g",
        "iin 0 vpump dc 0 ac 1",
        "",
        ".control",
        "set num_threads=1",
    ]
    for index, level in enumerate(levels):
        lines += [
            f"alter vhold dc = {level:.4f}",
            f"ac dec {AC_PER_DECADE} {AC_START:g} {AC_STOP:g}",
            f"wrdata z{index}.txt v(vctrl)",
        ]
    lines += ["quit", ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")


def read_transimpedance(path):
    """Frequency and complex vctrl per ampere into vpump from a wrdata file of v(vctrl)."""
    data = spiceio.read_wrdata(path)
    if data.shape[1] != 3:
        raise ValueError(f"{path}: expected frequency, real and imaginary columns, got {data.shape[1]}")
    freq = data[:, 0]
    if freq[0] > AC_START * 1.01 or freq[-1] < AC_STOP * 0.99:
        raise ValueError(f"{path}: sweep {freq[0]:.3g} to {freq[-1]:.3g} Hz does not cover the band")
    return freq, data[:, 1] + 1j * data[:, 2]


def transimpedances(range_bit, code, levels, workdir, env):
    workdir.mkdir(parents=True, exist_ok=True)
    deck = workdir / "filter.sp"
    write_filter_deck(deck, range_bit, code, levels, env)
    for index in range(len(levels)):
        stale = workdir / f"z{index}.txt"
        if stale.exists():
            stale.unlink()
    run_deck(deck, workdir / "filter.log")
    return [read_transimpedance(workdir / f"z{index}.txt") for index in range(len(levels))]


def band_margin(name, workdir, env, pump_curve):
    range_bit, band_low, band_high = BANDS[name][:3]
    code, margin = pick_code(range_bit, band_low, band_high, workdir / name)
    print(f"{name}_code = {code}")
    print(f"{name}_trim_margin_pct = {margin:.3f}")
    # Where no code covers the band (the band row misses), the margin over the band has
    # no meaning, so its figure is left out and the row reads as not measured.
    if margin < 0:
        print(f"{name} band not covered by any code at this corner: no {name}_deg")
        return

    freqs = vco_curve(range_bit, code, CURVE, workdir / name / "curve")
    targets = band_points(band_low, band_high)
    try:
        levels = [control_for(CURVE, freqs, target) for target in targets]
    except ValueError as error:
        raise ValueError(f"code {code}, curve from {CURVE[0]} to {CURVE[-1]} V: {error}") from None
    gains = [phasemargin.slope_at(CURVE, freqs, level) for level in levels]

    # R3 carries no DC current into the V2I gate, so vpump sits at vctrl when locked
    currents = [current_at(*pump_curve, level) for level in levels]
    sweeps = transimpedances(range_bit, code, levels, workdir / name / "filter", env)

    crossovers, margins = [], []
    for index, (target, level, kvco, icp, (freq, z)) in enumerate(zip(targets, levels, gains, currents, sweeps)):
        ratio = target / FREF
        loop = phasemargin.open_loop(freq, z, icp, kvco, ratio, DELAY)
        unity, pm = phasemargin.phase_margin(freq, loop)
        crossovers.append(unity)
        margins.append(pm)
        label = f"{name}{index:02d}"
        print(f"{label}_f_mhz = {target / 1e6:.3f}")
        print(f"{label}_vctrl_v = {level:.4f}")
        print(f"{label}_kvco_mhz_per_v = {kvco / 1e6:.2f}")
        print(f"{label}_icp_ua = {icp * 1e6:.3f}")
        print(f"{label}_crossover_khz = {unity / 1e3:.2f}")
        print(f"{label}_pm_deg = {pm:.2f}")

    worst, pm = phasemargin.least(margins)
    print(f"{name}_least_f_mhz = {targets[worst] / 1e6:.3f}")
    print(f"{name}_least_crossover_khz = {crossovers[worst] / 1e3:.2f}")
    print(f"{name}_deg = {pm:.2f}")


def main():
    env = os.environ
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if key not in env:
            raise SystemExit(f"pm: {key} is not set")
    workdir = Path(env["SIGNOFF_DIR"])
    try:
        pump_curve = up_current(workdir / "pump", env)
    except (OSError, ValueError, RuntimeError) as error:
        raise SystemExit(f"pm: pump: {error}") from None
    for name in ("low", "high"):
        try:
            band_margin(name, workdir, env, pump_curve)
        except (OSError, ValueError, RuntimeError) as error:
            raise SystemExit(f"pm: {name} band: {error}") from None


if __name__ == "__main__":
    main()
