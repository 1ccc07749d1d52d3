import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import vcocurve  # noqa: E402

CASES = Path(__file__).parent / "cases"
VDD = 1.2


def clock(vctrls, freqs, step=10e-12):
    """Sine clock of the given frequency in each level, phase continuous across steps."""
    starts, _, ends = vcocurve.level_times(vctrls)
    t = np.arange(0.0, ends[-1], step)
    f = np.full(t.shape, freqs[0])
    for start, value in zip(starts, freqs):
        f[t >= start] = value
    phase = np.concatenate(([0.0], np.cumsum(f[1:] * np.diff(t))))
    v = VDD / 2 * (1 + np.sin(2 * np.pi * phase))
    return np.column_stack((t, v))


def test_level_times_known():
    starts, begins, ends = vcocurve.level_times([0.35, 0.75, 1.2])
    assert starts == pytest.approx([20e-9, 860e-9, 1020e-9])
    assert begins == pytest.approx([60e-9, 920e-9, 1080e-9])
    assert ends == pytest.approx([860e-9, 1020e-9, 1130e-9])


def test_control_pwl_steps_at_level_starts():
    text = vcocurve.control_pwl([0.35, 0.75])
    values = [float(x) for x in text.split()]
    points = list(zip(values[0::2], values[1::2]))
    assert points[0] == (0.0, 0.35)
    assert points[1] == pytest.approx((860e-9 - vcocurve.T_EDGE, 0.35))
    assert points[2] == pytest.approx((860e-9, 0.75))
    assert points[3] == pytest.approx((1020e-9, 0.75))
    times = [p[0] for p in points]
    assert all(b > a for a, b in zip(times, times[1:]))


def test_low_band_bottom_above_half_a_volt_is_read():
    # at ss_cold a slow code runs near the 60 MHz band bottom above 0.5 V; a window of
    # 50 ns there held two edges, so a 40 MHz level must still be read
    vctrls = [0.35, 0.62, 0.64]
    result = vcocurve.frequencies(clock(vctrls, [8e6, 40e6, 44e6]), vctrls, VDD)
    assert result == pytest.approx([8e6, 40e6, 44e6], rel=2e-3)


@pytest.mark.parametrize("freqs", [[50e6, 150e6, 330e6], [330e6, 200e6, 150e6]])
def test_frequencies_known_answer_both_orders(freqs):
    vctrls = [0.35, 0.75, 1.2]
    result = vcocurve.frequencies(clock(vctrls, freqs), vctrls, VDD)
    assert result == pytest.approx(freqs, rel=1e-4)


def test_too_few_edges_fail():
    # 5 MHz gives two edges in the 50 ns window at 0.75 V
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
