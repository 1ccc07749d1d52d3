"""Frequency of clk_out against a list of control voltages, one transient per level."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import edges, spiceio  # noqa: E402

T_START = 20e-9
T_EDGE = 0.1e-9
MIN_EDGES = 3



def stdcell_spice():
    """The kit's standard-cell netlist, for the clock buffer's cells and the logic's boundary."""
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.exists():
        raise SystemExit(f"missing {path}")
    return path

def settle_time(vctrl, first=False):
    """Wait before a level's window. The first level starts from its own operating point and
    waits only for the ring to start. After a step the V2I settles slowest near 0.35 V (3 MHz)."""
    if first:
        return 40e-9
    return 150e-9 if vctrl < 0.5 else 60e-9


def measure_time(vctrl, slow=False):
    """Window for one level. A first pass reads every level in a short window; a level
    slower than SLOW_BELOW (near 8 MHz at 0.35 V at ss_cold) is read again in a long one,
    holding several of its periods."""
    if slow:
        return SLOW_WINDOW
    return 100e-9 if vctrl < 0.9 else 50e-9


def level_times(vctrls, slow=False):
    """Start of each control level and the window in which its edges are read."""
    starts, begins, ends = [], [], []
    t = T_START
    for index, vctrl in enumerate(vctrls):
        wait = settle_time(vctrl, first=index == 0)
        starts.append(t)
        begins.append(t + wait)
        t += wait + measure_time(vctrl, slow)
        ends.append(t)
    return np.array(starts), np.array(begins), np.array(ends)


def control_pwl(vctrls, slow=False):
    starts, _, stops = level_times(vctrls, slow)
    points = [(0.0, vctrls[0])]
    for start, value in zip(starts[1:], vctrls[1:]):
        points.append((start - T_EDGE, points[-1][1]))
        points.append((start, value))
    points.append((stops[-1], vctrls[-1]))
    return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)


# Integration, chosen against gear at reltol 1e-6 with a 5 ps step: every frequency
# within 0.2%, where the default reltol read 1 to 2% slow at mid range. A level slower
# than SLOW_BELOW is read again over SLOW_WINDOW at SLOW_MAX_STEP, which still gives
# 250 steps a period or more; the 50 ps step there cost most of a band run
# (doc/failures.rst, "Slow curve levels").
RELTOL = 1e-4
MAX_STEP = 50e-12
SLOW_BELOW = 40e6
SLOW_WINDOW = 800e-9
SLOW_MAX_STEP = 100e-12


def write_deck(path, range_bit, code, vctrls, env, reltol=RELTOL, max_step=MAX_STEP, out="curve.txt", slow=False):
    vdd = float(env["SIGNOFF_VDD"])
    stop = level_times(vctrls, slow)[2][-1]
    bits = {"range": range_bit, "trim1": (code >> 1) & 1, "trim0": code & 1}
    lines = [
        f"* vco curve, range {range_bit}, code {code}",
        f".include {env['SIGNOFF_HEADER']}",
        f".include {env['SIGNOFF_NETLIST']}",
        f".include {stdcell_spice()}",
        "",
        f"vdda vdda_src 0 {vdd}",
        "rdda vdda_src vdda 0.5",
        "vssa vssa 0 0",
        "vddd vddd_src 0 {vddd}",
        "rddd vddd_src vddd 0.5",
        "vssd vssd 0 0",
        "ibias ibias 0 10u",
        "ribias ibias 0 10meg",
        "",
    ]
    for name, bit in bits.items():
        lines.append(f"v{name} {name}_src 0 {vdd if bit else 0}")
        lines.append(f"r{name} {name}_src {name} 1k")
    lines += [
        f"vctrl vctrl_src 0 pwl({control_pwl(vctrls, slow)})",
        "rctrl vctrl_src vctrl 1k",
        "cw_vctrl vctrl vssa 15f",
        "",
        "xbias ibias vdda vdda ib_v2i vdda nbias ncas pbias pcas vdda vssa bias",
        "xv2i vctrl range trim1 trim0 ivco vpre ib_v2i vdda vssa v2i",
        "xvco ivco ring vdda vssa vco",
        "xout ring clk_out vdda vssa outbuf",
        "cw_ring ring vssa 5f",
        "xclk ring clk_div vddd vssd clkbuf",
        "xdivbuf div_in clk_div vddd vssd sg13g2_buf_2",
        "cw_clk clk_div vssd 10f",
        "cload clk_out vssa 200f",
        "",
        "* the operating point leaves the ring balanced, so a short pulse starts it",
        "ikick ring vssa pwl(0 0 1n 0 1.2n 50u 2n 50u 2.2n 0)",
        "",
        f".option reltol={reltol:g}",
        "",
        ".control",
        "set num_threads=1",
        "save v(clk_out)",
        f"tran 0.2n {stop:.4e} 0 {max_step:.3e}",
        f"wrdata {out} v(clk_out)",
        "quit",
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")


def frequencies(data, vctrls, vdd, slow=False):
    """Least-squares frequency of the rising clk_out edges in each level's window."""
    if data.ndim != 2 or data.shape[1] < 2:
        raise ValueError("expected time and clk_out columns")
    t, v = data[:, 0], data[:, 1]
    rising = edges.crossings(t, v, vdd / 2, +1)
    _, begins, ends = level_times(vctrls, slow)
    result = []
    for begin, end in zip(begins, ends):
        inside = rising[(rising >= begin) & (rising <= end)]
        if inside.size < MIN_EDGES:
            raise RuntimeError(f"{inside.size} clk_out edges between {begin:.3e} and {end:.3e} s")
        result.append(edges.lsq_frequency(inside))
    return np.array(result)


def curve_from_file(path, vctrls, vdd, slow=False):
    """Frequencies at each control level from a wrdata file of clk_out."""
    return frequencies(spiceio.read_wrdata(path), vctrls, vdd, slow)


def needs_slow_pass(reading):
    """True when a short-window reading (a frequency, or None for too few edges) must be
    read again in the long window."""
    if reading is None:
        return True
    if not np.isfinite(reading) or reading <= 0:
        raise ValueError(f"frequency reading {reading!r} is not a positive number")
    return reading < SLOW_BELOW


def run_deck(deck, log):
    """Run one deck in batch mode in its own folder; any error or abort fails."""
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0 or "aborted" in text or "rror" in text:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")


def vco_curve(range_bit, code, vctrls, workdir, max_step=MAX_STEP):
    """Frequencies in Hz of clk_out at each control voltage, at the corner that signoff sets.

    Each level is its own transient from its own operating point, because the V2I takes
    up to 200 ns to slew and settle after a step of a few hundred millivolts. A level
    slower than SLOW_BELOW is run a second time in the long window."""
    if range_bit not in (0, 1) or code not in range(4):
        raise ValueError(f"range {range_bit} or code {code} out of range")
    vctrls = [float(v) for v in vctrls]
    if not vctrls:
        raise ValueError("no control voltages")
    env = os.environ
    vdd = float(env["SIGNOFF_VDD"])
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    result = []
    for index, vctrl in enumerate(vctrls):
        reading = None
        for slow in (False, True):
            name = f"curve{index}{'_slow' if slow else ''}"
            deck, out = workdir / f"{name}.sp", workdir / f"{name}.txt"
            write_deck(deck, range_bit, code, [vctrl], env, max_step=SLOW_MAX_STEP if slow else max_step,
                       out=out.name, slow=slow)
            if out.exists():
                out.unlink()
            run_deck(deck, workdir / f"{name}.log")
            try:
                reading = float(curve_from_file(out, [vctrl], vdd, slow)[0])
            except RuntimeError:
                if slow:
                    raise
                reading = None
            if slow or not needs_slow_pass(reading):
                break
        result.append(reading)
    return np.array(result)
