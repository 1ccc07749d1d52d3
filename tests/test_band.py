import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import band  # noqa: E402


def test_control_for_known_answer():
    # 100 MHz lies a quarter of the way from 80 to 160 MHz
    assert band.control_for([0.35, 0.55, 0.75], [40e6, 80e6, 160e6], 100e6) == pytest.approx(0.6)


def test_control_for_unsorted_points():
    assert band.control_for([0.75, 0.35, 0.55], [160e6, 40e6, 80e6], 100e6) == pytest.approx(0.6)


def test_control_for_drops_flat_top():
    # the limit holds the last point level, which must not stop the search below it
    assert band.control_for([0.35, 0.75, 1.2], [40e6, 160e6, 160e6], 100e6) == pytest.approx(0.55)


@pytest.mark.parametrize("target", [30e6, 200e6])
def test_control_for_outside_fails(target):
    with pytest.raises(ValueError):
        band.control_for([0.35, 0.75], [40e6, 160e6], target)


def test_control_for_falling_curve_fails():
    with pytest.raises(ValueError):
        band.control_for([0.35, 0.75], [160e6, 40e6], 100e6)


def test_control_for_garbled_fails():
    with pytest.raises(ValueError):
        band.control_for([0.35, float("nan")], [40e6, 160e6], 100e6)
    with pytest.raises(ValueError):
        band.control_for([0.35], [40e6], 40e6)


def test_loop_gain_known_answer():
    # 6 MHz over 20 mV is 300 MHz/V; with R1 at 0.8 of the plan's, the 1x gain needs
    # Kvco/N = 10.17 / 0.8 MHz/V, so N = 300 x 0.8 / 10.17 gives exactly one
    kvco, gain = band.loop_gain(115e6, 121e6, 0.02, 300 * 0.8 / 10.17)
    assert kvco == pytest.approx(300e6)
    assert gain == pytest.approx(1.0)
    kvco, gain = band.loop_gain(115e6, 121e6, 0.02, 29.5)
    assert gain == pytest.approx(0.8 * 300 / (29.5 * 10.17))


def test_loop_gain_swapped_fails():
    with pytest.raises(ValueError):
        band.loop_gain(121e6, 115e6, 0.02, 29.5)


@pytest.mark.parametrize("args", [(115e6, 121e6, 0.0, 29.5), (115e6, 121e6, 0.02, 0), (float("nan"), 121e6, 0.02, 29.5)])
def test_loop_gain_bad_input_fails(args):
    with pytest.raises(ValueError):
        band.loop_gain(*args)
