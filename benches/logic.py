#!/usr/bin/env python3
"""RTL against the bit-exact reference, and output bits unknown after reset."""

import shutil
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import logic  # noqa: E402


def main():
    try:
        if shutil.which("vvp") is None:
            raise logic.RunError("vvp not found")
        logic.check_fresh(logic.TESTBENCH, logic.TESTBENCH_SOURCES)
        logic.check_fresh(logic.RESET_TESTBENCH, logic.RESET_SOURCES)

        mismatches = logic.count_mismatches(logic.bit_exact_words(), report=print)
        unknown = logic.count_unknown_outputs(logic.RESET_WORDS, report=print)
    except (logic.RunError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"mismatches = {mismatches}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
