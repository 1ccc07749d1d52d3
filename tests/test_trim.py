import math
from pathlib import Path

import pytest

from meas import trim

CASES = Path(__file__).parent / "cases"


def test_margin_known_answer():
    # 48 MHz is 20% under 60 MHz, 132 MHz is 10% over 120 MHz
    assert trim.margin_pct(48e6, 132e6, 60e6, 120e6) == pytest.approx(10.0)
    assert trim.margin_pct(57e6, 180e6, 60e6, 120e6) == pytest.approx(5.0)


def test_margin_negative_when_band_missed():
    assert trim.margin_pct(66e6, 180e6, 60e6, 120e6) == pytest.approx(-10.0)
    assert trim.margin_pct(30e6, 108e6, 60e6, 120e6) == pytest.approx(-10.0)


def test_margin_swapped_edges_fail():
    # the two edges swapped give a large negative margin, never a pass
    assert trim.margin_pct(132e6, 48e6, 60e6, 120e6) < -100


def test_choose_code_in_both_orders():
    curves = {0: (40e6, 126e6), 1: (48e6, 150e6), 2: (56e6, 175e6)}
    assert trim.choose_code(curves, 60e6, 120e6) == (1, pytest.approx(20.0))
    reordered = {2: curves[2], 1: curves[1], 0: curves[0]}
    assert trim.choose_code(reordered, 60e6, 120e6) == (1, pytest.approx(20.0))


def test_choose_code_unequal_pair_both_orders():
    better, worse = (45e6, 150e6), (58e6, 125e6)
    assert trim.choose_code({0: better, 1: worse}, 60e6, 120e6)[0] == 0
    assert trim.choose_code({0: worse, 1: better}, 60e6, 120e6)[0] == 1


def test_tie_goes_to_lower_code():
    same = (48e6, 132e6)
    assert trim.choose_code({3: same, 1: same}, 60e6, 120e6) == (1, pytest.approx(10.0))


def test_measured_case():
    curves = trim.read_curves(CASES / "trim_tt_hot_low.csv")
    code, margin = trim.choose_code(curves, 60e6, 120e6)
    assert code == 1
    assert margin == pytest.approx(24.902, abs=0.01)


@pytest.mark.parametrize("name", ["trim_garbled.csv", "trim_no_header.csv", "trim_missing.csv"])
def test_bad_files_raise(name):
    with pytest.raises((ValueError, OSError)):
        trim.read_curves(CASES / name)


@pytest.mark.parametrize("bad", [
    {},
    {0: (48e6,)},
    {0: (math.nan, 132e6)},
    {0: (-48e6, 132e6)},
])
def test_bad_curves_raise(bad):
    with pytest.raises(ValueError):
        trim.choose_code(bad, 60e6, 120e6)


def test_bad_band_raises():
    with pytest.raises(ValueError):
        trim.margin_pct(48e6, 132e6, 120e6, 60e6)
