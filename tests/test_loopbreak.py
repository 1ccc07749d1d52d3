import sys
import numpy as np
import pytest

from meas.loopbreak import margins
from meas.spiceio import read_wrdata

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def two_pole():
    data = read_wrdata(CASES / "loopbreak_two_pole.txt")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def test_two_pole_known_answer():
    # 1000 / ((1 + s/p1)(1 + s/p2)) with poles at 10 kHz and 10 MHz crosses at 7.86 MHz with 51.9 degrees
    unity_hz, pm = margins(*two_pole())
    assert unity_hz == pytest.approx(7.8615e6, rel=0.02)
    assert pm == pytest.approx(51.90, abs=0.5)


def test_wrong_sign_raises():
    freq, loop = two_pole()
    with pytest.raises(ValueError):
        margins(freq, -loop)


def shaped_loop(first_phase, last_phase):
    # gain falls through one at 1 MHz, comes back above one at 10 MHz and falls again at 100 MHz
    freq = np.logspace(3, 10, 141)
    x = np.log10(freq)
    gain_db = np.interp(x, [3, 6, 6.5, 7, 7.5, 8, 9, 10], [60, 0, -10, 0, 10, 0, -40, -80])
    phase = np.interp(x, [3, 6, 7, 8, 10], [-5, first_phase, -130, last_phase, -200])
    return freq, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))


@pytest.mark.parametrize("first, last, worst", [(-110, -150, 30), (-150, -110, 30)])
def test_worst_crossing_in_either_order(first, last, worst):
    unity_hz, pm = margins(*shaped_loop(first, last))
    assert unity_hz == pytest.approx(1e6, rel=0.01)
    assert pm == pytest.approx(worst, abs=0.5)


def test_bad_input_raises():
    freq, loop = two_pole()
    with pytest.raises(ValueError):
        read_wrdata(CASES / "loopbreak_garbled.txt")
    with pytest.raises(ValueError):
        margins(freq[:-1], loop)
    spoiled = loop.copy()
    spoiled[10] = np.nan
    with pytest.raises(ValueError):
        margins(freq, spoiled)
    with pytest.raises(ValueError):
        margins(freq[:40], loop[:40])


def test_two_pole_case_matches_its_generator():
    sys.path.insert(0, str(CASES))
    from loopbreak_two_pole import two_pole_loop

    frequency, loop = two_pole()
    expected_frequency, expected = two_pole_loop()
    assert np.allclose(frequency, expected_frequency, rtol=1e-7)
    assert np.allclose(loop, expected, rtol=1e-6, atol=1e-12)
