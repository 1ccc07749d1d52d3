"""Modulator reference and the RTL divider against it."""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "logic"))

import sdm_reference as reference  # noqa: E402

sys.path.insert(0, str(ROOT))

from meas import logic  # noqa: E402

SPREAD_WORDS = [0, 1, 2, 100, 256, 4096, 16384, 32767, 32768, 32769, 33024, 49152, 61440, 65534, 65535]


# Reference on its own

def test_mean_modulus_at_smallest_step():
    # Over 2^19 cycles one LSB of F is worth 8 VCO cycles, against at most 5 of start-up and state.
    length = 1 << 19
    record = reference.run(30, 1, length)
    error = record.m.sum() - length * (30 + 1 / 65536)
    assert abs(error) < 5


@pytest.mark.parametrize("n_int, frac", [(15, 0), (15, 16384), (29, 32768), (59, 32768), (60, 49151), (60, 65535)])
def test_mean_modulus(n_int, frac):
    length = 40000
    record = reference.run(n_int, frac, length)
    error = record.m.sum() - length * (n_int + frac / 65536)
    assert abs(error) < 5


def test_sign_of_input():
    below = reference.run(30, 16384, 4000).y.mean()
    above = reference.run(30, 49152, 4000).y.mean()
    assert below == pytest.approx(-0.5, abs=0.01)
    assert above == pytest.approx(0.5, abs=0.01)


def test_outputs_odd_and_in_range():
    for frac in SPREAD_WORDS:
        record = reference.run(40, frac, 20000)
        assert set(np.unique(record.y)) <= {-7, -5, -3, -1, 1, 3, 5, 7}
        assert record.m.min() >= 40 - 3 and record.m.max() <= 40 + 4


def test_quantizer_input_stays_below_eight():
    peak = max(np.abs(reference.run(40, frac, 20000).quantizer_input).max() for frac in SPREAD_WORDS)
    print(f"quantizer input peak = {peak:.4f}")
    assert peak < 8


def test_integer_word_is_exact():
    # x = -1 sits mid-bin and the dither cannot reach a threshold
    record = reference.run(15, 0, 5000)
    assert np.all(record.y == -1)
    assert np.all(record.m == 15)


def test_known_start_near_mid_word():
    record = reference.run(60, 32767, 24)
    assert record.y.tolist() == [-1, 3, -3, 1, -1, 3, -3, 1, -1, 3, -3, 1,
                                 -1, 3, -3, 1, -1, 3, -3, 1, 1, -3, 3, -1]
    assert record.m.tolist() == [60, 60, 62, 59, 61, 60, 62, 59, 61, 60, 62, 59,
                                 61, 60, 62, 59, 61, 60, 62, 59, 61, 61, 59, 62]


def test_known_start_at_top_word():
    # g grows by 2^-15 a cycle until the loop lets go of y = 1
    record = reference.run(60, 65535, 1800)
    assert np.all(record.y[:1743] == 1)
    assert record.y[1743] == -1


@pytest.mark.parametrize("arguments, error", [
    ((14, 100, 10), ValueError),
    ((61, 100, 10), ValueError),
    ((30, -1, 10), ValueError),
    ((30, 65536, 10), ValueError),
    ((30, 100, 0), ValueError),
    ((30, 1.5, 10), TypeError),
    ((30, "100", 10), TypeError),
    ((None, 100, 10), TypeError),
    ((30, True, 10), TypeError),
])
def test_garbled_input_raises(arguments, error):
    with pytest.raises(error):
        reference.run(*arguments)


def test_rounded_ntf_near_target():
    numerator, denominator = reference.rounded_ntf()
    target_numerator, target_denominator = reference.target_ntf()
    assert np.max(np.abs(np.roots(denominator))) < 0.75
    assert np.polyval(numerator, 1.0) == 0

    frequency, response = signal.freqz(numerator, denominator, worN=2048)
    _, target = signal.freqz(target_numerator, target_denominator, worN=2048)
    upper = frequency > 0.2 * np.pi
    assert np.max(np.abs(20 * np.log10(np.abs(response[upper]) / np.abs(target[upper])))) < 0.2


@pytest.mark.parametrize("frac", [5000, 12345, 40000])
def test_output_spectrum_follows_rounded_ntf(frac):
    # The shaped error y - x is |NTF|^2 times a white quantizer error of step 2 (variance 1/3,
    # one-sided density 2/3 a unit of fref), band by band from 0.01 fref to fref/2.
    record = reference.run(40, frac, 1 << 16)
    error = record.y - (2 * frac / 65536 - 1)
    frequency, density = signal.welch(error, nperseg=1024, window="hann")
    _, response = signal.freqz(*reference.rounded_ntf(), worN=2 * np.pi * frequency)
    edges = [0.01, 0.03, 0.06, 0.1, 0.2, 0.3, 0.5]
    levels = []
    for low, high in zip(edges[:-1], edges[1:]):
        band = (frequency >= low) & (frequency < high)
        levels.append(10 * np.log10(density[band].mean() / np.mean(np.abs(response[band]) ** 2)))
    print(f"frac {frac}: density over |NTF|^2 by band (dB) {np.round(levels, 2)}")
    assert np.all(np.abs(np.array(levels) - 10 * np.log10(2 / 3)) < 1.0)


# RTL against the reference

def compare(n_int, frac, cycles):
    steps, periods = logic.run_testbench(n_int, frac, cycles)
    assert not logic.differs(n_int, frac, steps, periods)


@pytest.mark.parametrize("n_int", [15, 60])
@pytest.mark.parametrize("frac", logic.EDGE_WORDS)
def test_rtl_edge_words(n_int, frac):
    compare(n_int, frac, logic.EDGE_CYCLES)


def test_rtl_random_words():
    generator = np.random.default_rng(7)
    for _ in range(12):
        n_int = int(generator.integers(15, 61))
        frac = int(generator.integers(0, 65536))
        compare(n_int, frac, 400)


@pytest.mark.parametrize("n_int, frac, modulus, cycles", logic.MODULUS_ENDS)
def test_rtl_reaches_the_modulus_ends(n_int, frac, modulus, cycles):
    assert modulus in reference.run(n_int, frac, cycles).m
    compare(n_int, frac, cycles)


def test_rtl_long_run():
    compare(37, 43690, 4000)


def test_testbench_catches_a_wrong_word():
    steps, periods = logic.run_testbench(30, 4097, 200)
    assert logic.differs(30, 4096, steps, periods)


def test_rtl_reset_leaves_no_unknown_output():
    counts, periods = logic.run_reset_test(15, 997, 2000)
    assert counts == dict.fromkeys(logic.RESET_BITS, 0)
    assert periods > 100
