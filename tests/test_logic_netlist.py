"""The synthesized netlist's builds and its divider periods against the reference."""

import os
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from meas import logic  # noqa: E402

# netlist testbench at n_int 60, frac 32767 for 24 periods
WORD = (60, 32767, 24)


def clean_periods():
    steps, periods = logic.read_testbench((CASES / "logic_netlist_tb_60_32767.txt").read_text(), WORD[2])
    assert steps.shape == (0, 2)
    return periods


def fake_testbench(folder, text):
    """A stand-in testbench that prints the given text, newer than every source."""
    binary = folder / "fracn_logic_netlist_tb"
    binary.write_text(f"#!{sys.executable}\nimport sys\nsys.stdout.write({text!r})\n")
    binary.chmod(binary.stat().st_mode | stat.S_IEXEC)
    return binary


# Reading the periods

def test_clean_periods_match_reference():
    periods = clean_periods()
    assert periods.tolist()[:4] == [60, 60, 62, 59]
    assert not logic.periods_differ(*WORD[:2], periods)


def test_altered_or_swapped_period_is_caught():
    periods = clean_periods()
    altered = periods.copy()
    altered[7] += 1
    assert logic.periods_differ(*WORD[:2], altered)
    swapped = periods.copy()
    swapped[[2, 3]] = swapped[[3, 2]]
    assert logic.periods_differ(*WORD[:2], swapped)


def test_wrong_word_is_caught():
    assert logic.periods_differ(60, 16384, clean_periods())
    assert logic.periods_differ(59, 32767, clean_periods())


@pytest.mark.parametrize("periods", [[], [[60, 60]], np.zeros((2, 3))])
def test_empty_or_shapeless_periods_fail(periods):
    with pytest.raises(ValueError):
        logic.periods_differ(*WORD[:2], periods)


def test_netlist_testbench_with_steps_fails(tmp_path):
    text = (CASES / "logic_tb_60_32767.txt").read_text()
    with pytest.raises(ValueError, match="steps"):
        logic.run_netlist_testbench(*WORD, binary=fake_testbench(tmp_path, text))


def test_truncated_netlist_output_fails(tmp_path):
    text = (CASES / "logic_netlist_tb_60_32767.txt").read_text()
    with pytest.raises(ValueError, match="before"):
        logic.run_netlist_testbench(*WORD, binary=fake_testbench(tmp_path, text.split("- ")[0]))


def test_missing_netlist_testbench_fails(tmp_path):
    with pytest.raises(logic.RunError, match="missing"):
        logic.run_netlist_testbench(*WORD, binary=tmp_path / "fracn_logic_netlist_tb")


def test_stale_netlist_testbench_fails(tmp_path):
    binary = fake_testbench(tmp_path, (CASES / "logic_netlist_tb_60_32767.txt").read_text())
    os.utime(binary, (0, 0))
    with pytest.raises(logic.RunError, match="older"):
        logic.run_netlist_testbench(*WORD, binary=binary)


# The builds themselves

def test_netlist_library_is_built_from_current_rtl():
    logic.check_fresh(logic.NETLIST_LIBRARY, logic.RTL + [ROOT / "logic" / "logic.mk"])


def test_netlist_testbench_is_built_from_current_sources():
    logic.check_fresh(logic.NETLIST_TESTBENCH, logic.NETLIST_SOURCES)


@pytest.mark.parametrize("n_int, frac, modulus, cycles", logic.MODULUS_ENDS)
def test_netlist_periods_match_reference(n_int, frac, modulus, cycles):
    periods = logic.run_netlist_testbench(n_int, frac, cycles)
    assert modulus in periods
    assert not logic.periods_differ(n_int, frac, periods)
