#!/usr/bin/env python3
"""CPU table of a signoff run, for the README.

Every run folder of build/signoff/NAME/spec holds one single-thread simulation (or a
command bench's chain of them), so its span from the first file written to the last is its
CPU time to within the few seconds that signoff itself takes.
"""

import sys
from collections import defaultdict
from pathlib import Path


def spans(spec):
    for bench in sorted(p for p in spec.iterdir() if p.is_dir()):
        for run in sorted(p for p in bench.iterdir() if p.is_dir()):
            times = [f.stat().st_mtime for f in run.rglob("*") if f.is_file()]
            if times:
                yield bench.name, run.name, max(times) - min(times)


def main():
    out = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/fracn")
    spec = out / "spec"
    if not spec.is_dir():
        raise SystemExit(f"no run folders under {spec}")
    per_bench = defaultdict(list)
    for bench, run, seconds in spans(spec):
        per_bench[bench].append((run, seconds))
    for fault in sorted((out / "faults").glob("*/run/spec")):
        for bench, run, seconds in spans(fault):
            per_bench[f"{bench} under fault {fault.parent.parent.name}"].append((run, seconds))
    print("| Bench | Runs | Each run (min) | Total (CPU min) |")
    print("|---|---|---|---|")
    total = 0.0
    for bench, runs in per_bench.items():
        minutes = [s / 60 for _, s in runs]
        total += sum(minutes)
        print(f"| {bench} | {len(runs)} | {min(minutes):.1f} to {max(minutes):.1f} | {sum(minutes):.1f} |")
    print(f"| all | {sum(len(r) for r in per_bench.values())} | | {total:.1f} |")


if __name__ == "__main__":
    main()
