import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vcocurve  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def clock(vctrls, freqs, step=10e-12, slow=False):
    """Sine clock of the given frequency in each level, phase continuous across steps."""
    starts, _, ends = vcocurve.level_times(vctrls, slow)
    t = np.arange(0.0, ends[-1], step)
    f = np.full(t.shape, freqs[0])
    for start, value in zip(starts, freqs):
        f[t >= start] = value
    phase = np.concatenate(([0.0], np.cumsum(f[1:] * np.diff(t))))
    v = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    return np.column_stack((t, v))


def clock_slow(vctrls, freqs):
    return clock(vctrls, freqs, step=50e-12, slow=True)


def test_level_times_known():
    starts, begins, ends = vcocurve.level_times([0.35, 0.75, 1.2])
    assert starts == pytest.approx([20e-9, 160e-9, 320e-9])
    assert begins == pytest.approx([60e-9, 220e-9, 380e-9])
    assert ends == pytest.approx([160e-9, 320e-9, 430e-9])


def test_level_times_slow_known():
    starts, begins, ends = vcocurve.level_times([0.35, 0.75], slow=True)
    assert starts == pytest.approx([20e-9, 860e-9])
    assert begins == pytest.approx([60e-9, 920e-9])
    assert ends == pytest.approx([860e-9, 1720e-9])


def test_slow_level_read_in_long_window():
    # 8 MHz, the slowest code at 0.35 V at ss_cold: too few edges in the short window,
    # read in the long one
    vctrls = [0.35]
    with pytest.raises(RuntimeError):
        vcocurve.frequencies(clock(vctrls, [8e6]), vctrls, VDD)
    slow = clock_slow(vctrls, [8e6])
    assert vcocurve.frequencies(slow, vctrls, VDD, slow=True) == pytest.approx([8e6], rel=2e-3)


@pytest.mark.parametrize("reading, slow", [(None, True), (8e6, True), (39.9e6, True), (40.1e6, False), (330e6, False)])
def test_needs_slow_pass_known(reading, slow):
    assert vcocurve.needs_slow_pass(reading) is slow


@pytest.mark.parametrize("reading", [float("nan"), -5e6, 0.0])
def test_needs_slow_pass_bad_reading_fails(reading):
    with pytest.raises(ValueError):
        vcocurve.needs_slow_pass(reading)


def test_control_pwl_steps_at_level_starts():
    text = vcocurve.control_pwl([0.35, 0.75])
    values = [float(x) for x in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 0.35)
    assert points[1] == pytest.approx((160e-9 - vcocurve.T_EDGE, 0.35))
    assert points[2] == pytest.approx((160e-9, 0.75))
    assert points[3] == pytest.approx((320e-9, 0.75))
    times = [p[0] for p in points]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_low_band_bottom_above_half_a_volt_is_read():
    # at ss_cold a slow code runs near the 60 MHz band bottom above 0.5 V; a window of
    # 50 ns there held two edges, so a 40 MHz level must still be read
    vctrls = [0.35, 0.62, 0.64]
    result = vcocurve.frequencies(clock(vctrls, [50e6, 40e6, 44e6]), vctrls, VDD)
    assert result == pytest.approx([50e6, 40e6, 44e6], rel=2e-3)


@pytest.mark.parametrize("freqs", [[50e6, 150e6, 330e6], [330e6, 200e6, 150e6]])
def test_frequencies_known_answer_both_orders(freqs):
    vctrls = [0.35, 0.75, 1.2]
    result = vcocurve.frequencies(clock(vctrls, freqs), vctrls, VDD)
    assert result == pytest.approx(freqs, rel=1e-4)


def test_too_few_edges_fail():
    # 5 MHz gives at most one edge in the 100 ns window at 0.75 V
    vctrls = [0.35, 0.75]
    with pytest.raises(RuntimeError):
        vcocurve.frequencies(clock(vctrls, [40e6, 5e6]), vctrls, VDD)


def test_one_column_fails():
    with pytest.raises(ValueError):
        vcocurve.frequencies(np.zeros((10, 1)), [0.35], VDD)


@pytest.mark.parametrize("name", ["vcocurve_garbled.txt", "vcocurve_one_column.txt", "no_such_file.txt"])
def test_bad_files_fail(name):
    with pytest.raises((ValueError, OSError)):
        vcocurve.curve_from_file(CASES / name, [0.35], VDD)


def test_bad_range_or_code_fail(tmp_path):
    with pytest.raises(ValueError):
        vcocurve.vco_curve(2, 0, [0.35], tmp_path)
    with pytest.raises(ValueError):
        vcocurve.vco_curve(0, 4, [0.35], tmp_path)
    with pytest.raises(ValueError):
        vcocurve.vco_curve(0, 0, [], tmp_path)
