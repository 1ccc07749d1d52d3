"""Reading the logic testbenches and the logic bench's failures."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))

from meas import logic  # noqa: E402
from meas.logic import reference  # noqa: E402

# Verilator testbench at n_int 60, frac 32767 for 24 periods
WORD = (60, 32767, 24)


def case(name):
    return (CASES / name).read_text()


def clean_record():
    return logic.read_testbench(case("logic_tb_60_32767.txt"), WORD[2])


# Verilator testbench output

def test_clean_record_against_known_start():
    steps, periods = clean_record()
    assert periods.tolist() == [60, 60, 62, 59, 61, 60, 62, 59, 61, 60, 62, 59,
                                61, 60, 62, 59, 61, 60, 62, 59, 61, 61, 59, 62]
    assert steps.shape == (25, 2)
    assert steps[:24, 0].tolist() == reference.run(60, 32767, 24).y.tolist()
    assert not logic.differs(60, 32767, steps, periods)


def test_one_altered_period_counts_one():
    steps, periods = clean_record()
    altered = periods.copy()
    altered[5] += 1
    records = {0: (steps, periods), 1: (steps, altered), 2: (steps, periods)}
    words = [(60, 32767, 24)] * 3
    calls = iter(range(3))

    def runner(n_int, frac, cycles):
        return records[next(calls)]

    assert logic.count_mismatches(words, runner) == 1


def test_swapped_periods_are_caught():
    steps, periods = clean_record()
    assert periods[2] != periods[3]
    swapped = periods.copy()
    swapped[[2, 3]] = swapped[[3, 2]]
    assert logic.differs(60, 32767, steps, swapped)


def test_altered_step_is_caught():
    steps, periods = clean_record()
    for column in (0, 1):
        altered = steps.copy()
        altered[10, column] += 2
        assert logic.differs(60, 32767, altered, periods)


def test_extra_or_missing_step_is_a_mismatch():
    steps, periods = clean_record()
    assert logic.differs(60, 32767, steps[:-1], periods)
    assert logic.differs(60, 32767, np.vstack([steps, steps[-1:]]), periods)


def test_wrong_word_is_caught():
    steps, periods = clean_record()
    assert logic.differs(60, 32768, steps, periods)
    assert logic.differs(59, 32767, steps, periods)


def test_truncated_testbench_output_fails():
    with pytest.raises(ValueError, match="before"):
        logic.read_testbench(case("logic_tb_truncated.txt"), WORD[2])


def test_fewer_periods_than_asked_fail():
    with pytest.raises(ValueError, match="periods"):
        logic.read_testbench(case("logic_tb_60_32767.txt"), WORD[2] + 1)


def test_garbled_testbench_output_fails():
    with pytest.raises(ValueError, match="line 17"):
        logic.read_testbench(case("logic_tb_garbled.txt"), WORD[2])


def test_empty_testbench_output_fails():
    with pytest.raises(ValueError):
        logic.read_testbench("", WORD[2])


def test_bit_exact_words_cover_both_modulus_ends():
    words = logic.bit_exact_words()
    assert words == logic.bit_exact_words()
    for n_int, frac, _, cycles in logic.MODULUS_ENDS:
        assert (n_int, frac, cycles) in words
    assert len(set(words)) == len(words) >= 30


# Icarus reset log

def test_clean_reset_log_reads_zero():
    counts, periods = logic.read_reset_log(case("logic_reset_clean.log"), 15, 997, 2000)
    assert counts == dict.fromkeys(logic.RESET_BITS, 0)
    assert periods == 134
    runner = lambda n_int, frac, clocks: (counts, periods)  # noqa: E731
    assert logic.count_unknown_outputs([(15, 997, 2000)] * 2, runner) == 0


def test_unknown_output_reads_above_zero():
    # Reset test output with the divider's div register left out of the reset
    counts, _ = logic.read_reset_log(case("logic_reset_unknown.log"), 15, 997, 2000)
    assert counts["pins_out[0]"] == 1
    runner = lambda n_int, frac, clocks: logic.read_reset_log(  # noqa: E731
        case("logic_reset_unknown.log"), n_int, frac, clocks)
    assert logic.count_unknown_outputs([(15, 997, 2000)], runner) == 1


def test_unknown_bits_count_once_over_words():
    clean = dict.fromkeys(logic.RESET_BITS, 0)
    one = {**clean, "advance": 3}
    two = {**clean, "advance": 1, "level[0]": 7}
    runs = iter([(one, 10), (clean, 10), (two, 10)])
    assert logic.count_unknown_outputs([(30, 0, 100)] * 3, lambda *word: next(runs)) == 2


def test_garbled_reset_log_fails():
    with pytest.raises(ValueError, match="line 4"):
        logic.read_reset_log(case("logic_reset_garbled.log"), 15, 997, 2000)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("done\n", ""),
    lambda text: text.replace("start unknown 149 of 149", "start unknown 0 of 149"),
    lambda text: text.replace("edges 4000", "edges 3998"),
    lambda text: text.replace("unknown advance 0\n", ""),
    lambda text: text + "unknown advance 0\n",
    lambda text: "",
])
def test_damaged_reset_log_fails(edit):
    text = edit(case("logic_reset_clean.log"))
    with pytest.raises(ValueError):
        logic.read_reset_log(text, 15, 997, 2000)


def test_reset_log_of_another_word_fails():
    with pytest.raises(ValueError):
        logic.read_reset_log(case("logic_reset_clean.log"), 15, 998, 2000)
    with pytest.raises(ValueError):
        logic.read_reset_log(case("logic_reset_clean.log"), 15, 997, 2001)


# Runs that cannot finish

def test_missing_binary_fails(tmp_path):
    with pytest.raises(logic.RunError, match="missing"):
        logic.run_testbench(30, 0, 10, binary=tmp_path / "fracn_logic_tb")
    with pytest.raises(logic.RunError, match="missing"):
        logic.run_reset_test(30, 0, 10, binary=tmp_path / "fracn_logic_reset_tb")


def test_missing_tool_fails():
    with pytest.raises(logic.RunError, match="not found"):
        logic.run_command(["fracn-no-such-simulator"])


def test_crash_fails():
    with pytest.raises(logic.RunError, match="exited with 3"):
        logic.run_command([sys.executable, "-c", "import sys; sys.exit(3)"])


def test_timeout_fails():
    with pytest.raises(logic.RunError, match="timed out"):
        logic.run_command([sys.executable, "-c", "import time; time.sleep(5)"], timeout=0.5)


def test_bench_without_vvp_prints_no_figure(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "logic.py")], capture_output=True,
                            text=True, timeout=60, cwd=ROOT, env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "vvp not found" in result.stderr
    assert " = " not in result.stdout
