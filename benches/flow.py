"""fracn_logic through the flow in the run folder: slack at the slow and fast corners, violations and clock."""
import math
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "fracn_logic"
SDC = ROOT / "flow" / "fracn_logic.sdc"
TIMING_TCL = ROOT / "flow" / "timing.tcl"
SOURCES = [ROOT / "logic" / name for name in ("sdm.sv", "mmd.sv", "fracn_logic.sv")] + [
    ROOT / "flow" / name
    for name in ("config.mk", "fracn_logic.sdc", "make_tracks.tcl", "fastroute.tcl", "run.sh")
]
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMING_KEYS = ("period_ns", "setup_slack_ns", "hold_slack_ns")

# The flow takes about 11 minutes on two cores
FLOW_TIMEOUT_S = 45 * 60

# OpenSTA gives 1e30 where no path is timed
LARGEST_SLACK_NS = 1000.0


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise FlowError(f"{what}: {text} is not a timed value")
    return value


def read_timing(text):
    """Figures of one corner from the 'timing NAME VALUE' lines of flow/timing.tcl."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("timing "):
            continue
        parts = line.split()
        if len(parts) != 3 or parts[1] not in TIMING_KEYS:
            raise FlowError(f"unreadable timing line: {line!r}")
        if parts[1] in found:
            raise FlowError(f"{parts[1]} printed twice")
        found[parts[1]] = number(parts[2], parts[1])
    missing = [key for key in TIMING_KEYS if key not in found]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)}")
    if found["period_ns"] <= 0:
        raise FlowError(f"clock period {found['period_ns']} ns")
    return found


def worst_corner(corners):
    """Worst setup and hold slack over the corners, and the period they share."""
    if not corners:
        raise FlowError("no corner timed")
    periods = {figures["period_ns"] for figures in corners.values()}
    if len(periods) != 1:
        raise FlowError(f"corners timed at different periods: {sorted(periods)}")
    return {
        "setup_slack_ns": min(figures["setup_slack_ns"] for figures in corners.values()),
        "hold_slack_ns": min(figures["hold_slack_ns"] for figures in corners.values()),
        "clock_mhz": 1e3 / periods.pop(),
    }


def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} count in the log")
    return int(counts[-1])


def route_violations(log):
    """Detailed-route violations left after the router's last iteration."""
    return last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                      "detailed-route violation")


def antenna_violations(log):
    """Nets that break the antenna rules at the router's final check."""
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$",
                      "antenna violation")


def drc_markers(path):
    """Markers in a KLayout report database, each counted by its multiplicity."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"KLayout report {path}: {error}") from None
    if root.tag != "report-database" or root.find("items") is None:
        raise FlowError(f"{path} is not a KLayout report database")
    total = 0
    for item in root.find("items").iter("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        if not multiplicity.isdigit():
            raise FlowError(f"{path}: marker multiplicity {multiplicity!r}")
        total += int(multiplicity)
    return total


def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"missing report: {error}") from None


def unescape_spef(text):
    """SPEF names with the brackets unescaped, as the database spells them."""
    return text.replace("\\[", "[").replace("\\]", "]")


def check_annotation(log):
    """A SPEF name that the database lacks leaves its net without parasitics."""
    missing = re.findall(r"^\[WARNING STA-\d+\].* not found\.?$", log, re.MULTILINE)
    if missing:
        raise FlowError(f"{len(missing)} SPEF names not found, first: {missing[0]}")


def check_fresh(work):
    final = work / "flow.ok"
    if not final.exists():
        raise FlowError(f"no finished flow in {work}: run make flow")
    built = final.stat().st_mtime
    stale = [str(path.relative_to(ROOT)) for path in SOURCES if path.stat().st_mtime > built]
    if stale:
        raise FlowError(f"{', '.join(stale)} changed after the flow ran: run make flow")


def time_corner(corner, results, log_dir):
    # OpenSTA finds no clock-tree instance or net named after pins_in[23] when the SPEF
    # escapes its brackets, so those nets would be timed without wires.
    spef = log_dir / "6_final_unescaped.spef"
    spef.write_text(unescape_spef(read_text(results / "6_final.spef")))
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    environment = dict(
        os.environ,
        TIMING_LIBERTY=str(platform / "lib" / LIBERTY[corner]),
        TIMING_ODB=str(results / "6_final.odb"),
        TIMING_SPEF=str(spef),
        TIMING_SDC=str(SDC),
    )
    try:
        run = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_TCL)],
            env=environment, capture_output=True, text=True, timeout=600,
        )
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"OpenROAD at {corner}: {error}") from None
    (log_dir / f"timing_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FlowError(f"OpenROAD at {corner} exited with {run.returncode}:\n{run.stderr[-2000:]}")
    check_annotation(run.stdout + run.stderr)
    return read_timing(run.stdout)


def measure(work, log_dir):
    check_fresh(work)
    results = work / "results" / "ihp-sg13g2" / DESIGN / "base"
    route_log = read_text(work / "logs" / "ihp-sg13g2" / DESIGN / "base" / "5_2_route.log")

    corners = {corner: time_corner(corner, results, log_dir) for corner in LIBERTY}
    for corner, figures in corners.items():
        print(f"{corner}: setup slack {figures['setup_slack_ns']:.4f} ns, "
              f"hold slack {figures['hold_slack_ns']:.4f} ns")

    routed = route_violations(route_log)
    antennas = antenna_violations(route_log)
    markers = drc_markers(work / "drc.lyrdb")
    print(f"detailed route {routed}, antenna nets {antennas}, KLayout DRC markers {markers}")

    figures = worst_corner(corners)
    figures["violations"] = routed + antennas + markers
    return figures


def run_flow(work):
    try:
        run = subprocess.run([str(ROOT / "flow" / "run.sh"), str(work)], cwd=ROOT,
                             capture_output=True, text=True, timeout=FLOW_TIMEOUT_S)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise FlowError(f"flow/run.sh: {error}") from None
    print(run.stdout, end="")
    if run.returncode != 0:
        raise FlowError(f"flow/run.sh exited with {run.returncode}:\n{run.stderr[-2000:]}")


def main():
    log_dir = Path(os.environ.get("SIGNOFF_DIR", "."))
    work = log_dir / "flow"
    try:
        run_flow(work)
        figures = measure(work, log_dir)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"violations = {figures['violations']}")
    print(f"clock_mhz = {figures['clock_mhz']:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
