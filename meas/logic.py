"""RTL divider and modulator against the bit-exact reference, and the reset test's unknown outputs."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ROOT / "logic"
BUILD = ROOT / "build" / "logic"
if str(LOGIC) not in sys.path:
    sys.path.insert(0, str(LOGIC))

import sdm_reference as reference  # noqa: E402

RTL = [LOGIC / name for name in ("sdm.sv", "mmd.sv", "fracn_logic.sv")]
TESTBENCH = BUILD / "fracn_logic_tb"
TESTBENCH_SOURCES = RTL + [LOGIC / "fracn_logic_tb.sv"]
NETLIST_TESTBENCH = BUILD / "fracn_logic_netlist_tb"
NETLIST_LIBRARY = BUILD / "fracn_logic_netlist.so"
NETLIST_SOURCES = TESTBENCH_SOURCES + [LOGIC / "logic.mk"]
RESET_TESTBENCH = BUILD / "fracn_logic_reset_tb"
RESET_SOURCES = RTL + [LOGIC / "fracn_logic_reset_tb.sv"]

EDGE_WORDS = [0, 1, 32767, 32768, 65535]
EDGE_CYCLES = 600

# (n_int, frac, modulus reached, cycles to reach it)
MODULUS_ENDS = [(15, 997, 12, 1100), (60, 22931, 64, 2200)]

RANDOM_SEED = 20250
RANDOM_WORDS = 24
RANDOM_CYCLES = 400

# The divider's output and the two outputs of its blocks
RESET_BITS = ["pins_out[0]", "advance", "level[2]", "level[1]", "level[0]"]

# (n_int, frac, VCO clocks), the N = 60 word for its modulus-64 cycle near period 2200
RESET_WORDS = [(15, 0, 20000), (15, 997, 20000), (30, 32768, 20000), (60, 22931, 140000), (60, 65535, 20000)]

TIMEOUT_S = 300


class RunError(RuntimeError):
    """A testbench that could not run to its end."""


def check_fresh(binary, sources):
    binary = Path(binary)
    if not binary.is_file():
        raise RunError(f"{binary} is missing; build it with make logic")
    newest = max(Path(source).stat().st_mtime for source in sources)
    if binary.stat().st_mtime < newest:
        raise RunError(f"{binary} is older than its sources; rebuild it with make logic")


def run_command(command, timeout=TIMEOUT_S):
    """Standard output of a command that must exit 0 within the timeout."""
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True,
                                timeout=timeout, cwd=ROOT)
    except FileNotFoundError as error:
        raise RunError(f"{command[0]} not found") from error
    except subprocess.TimeoutExpired as error:
        raise RunError(f"{command[0]} timed out after {timeout} s") from error
    if result.returncode != 0:
        raise RunError(f"{command[0]} exited with {result.returncode}: {result.stderr[-2000:]}")
    return result.stdout


# Verilator testbench against the reference

def read_testbench(text, cycles):
    """Modulator steps (y, quantizer input in LSB) and divider periods from the testbench.

    The testbench stops after the given number of periods, so fewer periods or
    no $finish means the output was cut short. The number of steps is the RTL's
    own, and differs() judges it.
    """
    steps, periods = [], []
    finished = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        try:
            if line.startswith("- "):
                finished = finished or "Verilog $finish" in line
            elif fields[0] == "step" and len(fields) == 4:
                index, y, quantizer = (int(field) for field in fields[1:])
                if index != len(steps):
                    raise ValueError
                steps.append((y, quantizer))
            elif fields[0] == "period" and len(fields) == 3:
                index, period = (int(field) for field in fields[1:])
                if index != len(periods):
                    raise ValueError
                periods.append(period)
            else:
                raise ValueError
        except (ValueError, IndexError):
            raise ValueError(f"testbench line {number} cannot be read: {line!r}") from None
    if not finished:
        raise ValueError("the testbench output ends before $finish")
    if len(periods) != cycles:
        raise ValueError(f"{len(periods)} periods, where {cycles} are due")
    return np.array(steps, dtype=np.int64).reshape(-1, 2), np.array(periods, dtype=np.int64)


def run_testbench(n_int, frac, cycles, binary=TESTBENCH, timeout=TIMEOUT_S):
    check_fresh(binary, TESTBENCH_SOURCES)
    text = run_command([binary, f"+n_int={n_int}", f"+frac={frac}", f"+cycles={cycles}"], timeout)
    return read_testbench(text, cycles)


def differs(n_int, frac, steps, periods):
    """True when the record departs from the reference in any period or step.

    The modulator steps once more than the divider closes periods before the
    testbench stops, so a record that matches holds cycles + 1 steps. Any other
    number of steps is a mismatch.
    """
    steps = np.asarray(steps)
    periods = np.asarray(periods)
    cycles = len(periods)
    if periods.ndim != 1 or cycles == 0 or steps.ndim != 2 or steps.shape[1] != 2:
        raise ValueError(f"steps {steps.shape} and periods {periods.shape} do not make one record")
    if len(steps) != cycles + 1:
        return True

    expected = reference.run(n_int, frac, cycles + 1)
    quantizer = np.round(expected.quantizer_input * reference.ONE).astype(np.int64)
    return not (np.array_equal(periods, expected.m[:cycles])
                and np.array_equal(steps[:, 0], expected.y)
                and np.array_equal(steps[:, 1], quantizer))


def bit_exact_words():
    """(n_int, frac, cycles) of the edge words, the modulus ends and the random words."""
    words = [(n_int, frac, EDGE_CYCLES) for n_int in (reference.N_MIN, reference.N_MAX) for frac in EDGE_WORDS]
    words += [(n_int, frac, cycles) for n_int, frac, _, cycles in MODULUS_ENDS]
    generator = np.random.default_rng(RANDOM_SEED)
    for _ in range(RANDOM_WORDS):
        n_int = int(generator.integers(reference.N_MIN, reference.N_MAX + 1))
        frac = int(generator.integers(0, reference.F_MAX + 1))
        words.append((n_int, frac, RANDOM_CYCLES))
    return words


def count_mismatches(words, runner=run_testbench, report=None):
    mismatches = 0
    for n_int, frac, cycles in words:
        wrong = differs(n_int, frac, *runner(n_int, frac, cycles))
        mismatches += wrong
        if report:
            report(f"word {n_int} {frac}, {cycles} cycles: {'differs' if wrong else 'matches'}")
    return mismatches


# Synthesized netlist against the reference

def run_netlist_testbench(n_int, frac, cycles, binary=NETLIST_TESTBENCH, timeout=TIMEOUT_S):
    """Divider periods of the netlist testbench, which prints no modulator steps."""
    check_fresh(binary, NETLIST_SOURCES)
    text = run_command([binary, f"+n_int={n_int}", f"+frac={frac}", f"+cycles={cycles}"], timeout)
    steps, periods = read_testbench(text, cycles)
    if len(steps):
        raise ValueError(f"the netlist testbench printed {len(steps)} modulator steps, where none are due")
    return periods


def periods_differ(n_int, frac, periods):
    """True when any divider period departs from the reference modulus."""
    periods = np.asarray(periods)
    if periods.ndim != 1 or len(periods) == 0:
        raise ValueError(f"periods {periods.shape} do not make one record")
    return not np.array_equal(periods, reference.run(n_int, frac, len(periods)).m)


# Icarus reset test

_FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")


def read_reset_log(text, n_int, frac, clocks):
    """Unknown samples of each watched bit and the divider periods from one reset run."""
    lines = text.splitlines()
    if lines and _FINISH.fullmatch(lines[-1]):
        lines.pop()
    patterns = ([rf"word {n_int} {frac} clocks {clocks}", r"start unknown (\d+) of (\d+)"]
                + [rf"unknown {re.escape(name)} (\d+)" for name in RESET_BITS]
                + [r"edges (\d+) periods (\d+)", "done"])
    if len(lines) != len(patterns):
        raise ValueError(f"reset log has {len(lines)} lines, where {len(patterns)} are due")
    values = []
    for number, (line, pattern) in enumerate(zip(lines, patterns), 1):
        match = re.fullmatch(pattern, line)
        if not match:
            raise ValueError(f"reset log line {number} cannot be read: {line!r}")
        values += [int(group) for group in match.groups()]

    start_unknown, state_bits, *unknown, edges, periods = values
    if state_bits == 0 or start_unknown != state_bits:
        raise ValueError(f"the run starts with {start_unknown} of {state_bits} register bits unknown, not all")
    if edges != 2 * clocks:
        raise ValueError(f"{edges} edges sampled over {clocks} clocks")
    return dict(zip(RESET_BITS, unknown)), periods


def run_reset_test(n_int, frac, clocks, binary=RESET_TESTBENCH, vvp="vvp", timeout=TIMEOUT_S):
    check_fresh(binary, RESET_SOURCES)
    text = run_command([vvp, "-n", binary, f"+n_int={n_int}", f"+frac={frac}", f"+clocks={clocks}"], timeout)
    return read_reset_log(text, n_int, frac, clocks)


def count_unknown_outputs(words, runner=run_reset_test, report=None):
    """Watched bits that are x or z at any sampled edge of any word."""
    unknown = set()
    for n_int, frac, clocks in words:
        counts, periods = runner(n_int, frac, clocks)
        bad = [name for name, count in counts.items() if count > 0]
        unknown.update(bad)
        if report:
            report(f"reset word {n_int} {frac}, {clocks} clocks, {periods} periods: "
                   f"{', '.join(bad) if bad else 'no'} unknown bits")
    return len(unknown)
