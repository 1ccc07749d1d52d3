import numpy as np
import pytest

from meas import edges


def square(frequency, duration, rate=50e9, duty=0.5, phase=0.0):
    t = np.arange(0.0, duration, 1.0 / rate)
    v = np.where(((t * frequency + phase) % 1.0) < duty, 1.2, 0.0)
    return t, v


def test_rising_and_falling_crossings():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert edges.crossings(t, v, 0.25, +1) == pytest.approx([0.25, 2.25])
    assert edges.crossings(t, v, 0.25, -1) == pytest.approx([1.75])


def test_lsq_frequency_of_a_clock():
    t, v = square(118e6, 200e-9)
    rising = edges.crossings(t, v, 0.6, +1)
    assert edges.lsq_frequency(rising) == pytest.approx(118e6, rel=1e-4)


def test_lsq_frequency_is_not_an_edge_count():
    # one late edge moves a count-based figure but barely the fit
    times = np.arange(50) / 100e6
    times[25] += 1e-9
    assert edges.lsq_frequency(times) == pytest.approx(100e6, rel=1e-4)


def test_worst_window_picks_the_larger_error_in_both_orders():
    def series(first, second):
        periods = np.concatenate([np.full(400, 1 / (100e6 * (1 + first))),
                                  np.full(400, 1 / (100e6 * (1 + second)))])
        return np.concatenate([[0.0], np.cumsum(periods)])

    for first, second in ((0.0005, -0.0012), (-0.0012, 0.0005)):
        times = series(first, second)
        worst, start = edges.worst_window_error(times, 100e6, 0.0, 7.9e-6, 2e-6, 0.25e-6)
        assert worst == pytest.approx(0.0012, rel=0.02)
        assert (start < 2e-6) == (first == -0.0012)


def test_window_error_sign_and_factor():
    times = np.arange(1000) / 101e6
    starts, errors = edges.window_errors(times, 100e6, 0.0, 9e-6, 2e-6, 0.25e-6)
    assert np.all(errors == pytest.approx(0.01, rel=1e-3))
    assert len(starts) == 29


def test_period_deviation_of_alternating_periods():
    periods = np.tile([9e-9, 11e-9], 50)
    times = np.concatenate([[0.0], np.cumsum(periods)])
    rms, peak = edges.period_deviation(times, 0.0, 1.0)
    assert rms == pytest.approx(0.1)
    assert peak == pytest.approx(0.1)


@pytest.mark.parametrize("times", [[], [1e-9, 2e-9], [3e-9, 2e-9, 4e-9], [1e-9, np.nan, 3e-9, 4e-9]])
def test_bad_edge_series_raise(times):
    with pytest.raises(ValueError):
        edges.lsq_frequency(times)


def test_bad_waveforms_raise():
    with pytest.raises(ValueError):
        edges.crossings([0.0, 1.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        edges.crossings([1.0, 0.0], [0.0, 1.0], 0.5)
    with pytest.raises(ValueError):
        edges.crossings([0.0, 1.0], [0.0, 1.0], 0.5, direction=0)


def test_window_without_edges_raises():
    times = np.arange(100) / 100e6
    with pytest.raises(ValueError):
        edges.worst_window_error(times, 100e6, 0.0, 5e-6, 2e-6, 0.25e-6)


def test_pulses_known_and_garbled():
    t = np.linspace(0, 10, 1001)
    v = ((t > 2) & (t < 4)) | ((t > 6) & (t < 7.5))
    rises, falls = edges.pulses(t, v.astype(float), 0.5)
    assert rises == pytest.approx([2.005, 6.005], abs=0.01)
    assert falls == pytest.approx([3.995, 7.495], abs=0.01)
    with pytest.raises(ValueError):
        edges.pulses(t, (t > 2).astype(float), 0.5)
