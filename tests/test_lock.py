import numpy as np
import pytest

from meas import lock

VDD = 1.2
LOW = dict(name="low", n_int=29, frac=32768, stop=34e-6)


def edge_points(times, rise=20e-12):
    """Time and level points of a clock whose rising edges cross VDD/2 at the given times."""
    period = np.diff(times).mean()
    points = []
    for edge in times:
        points += [(edge - rise / 2, 0.0), (edge + rise / 2, VDD),
                   (edge + period / 2 - rise / 2, VDD), (edge + period / 2 + rise / 2, 0.0)]
    return np.array(points)


def clock_edges(frequency_of, stop):
    times, now = [], 1e-9
    while now < stop:
        times.append(now)
        now += 1.0 / frequency_of(now)
    return np.array(times)


def make_run(frequency_of, vctrl=0.55, idda=-480e-6, stop=34e-6, div_edges=True):
    clk = edge_points(clock_edges(frequency_of, stop))
    div = edge_points(np.arange(0.3e-6, stop, 0.25e-6) if div_edges else np.array([0.3e-6, 0.55e-6]))
    t = np.union1d(np.union1d(clk[:, 0], div[:, 0]), np.linspace(0, stop, 2001))
    t = t[(t >= 0) & (t <= stop)]
    columns = {
        "clk_out": np.interp(t, clk[:, 0], clk[:, 1]),
        "vctrl": np.full_like(t, vctrl),
        "div": np.interp(t, div[:, 0], div[:, 1]),
        "vpre": np.full_like(t, 0.65),
        "vpump": np.full_like(t, vctrl),
        "c1": np.where(t < 2.1e-6, 0.64, vctrl),
        "idda": np.full_like(t, idda),
    }
    return np.column_stack([c for name in lock.COLUMNS for c in (t, columns[name])])


TARGET = 4e6 * 29.5


def test_settled_clock_reads_near_zero():
    result = lock.evaluate(make_run(lambda t: TARGET), LOW, VDD)
    assert result["settle_err_pct"] < 1e-3
    assert result["freq_err_ppm"] < 1
    assert result["lock_time_us"] == pytest.approx(2.0)
    assert result["analog_ua"] == pytest.approx(480, rel=1e-6)
    assert result["c1_release_v"] == pytest.approx(0.64, abs=1e-3)
    assert result["preset_above_lock_v"] == pytest.approx(0.10)


@pytest.mark.parametrize("sign", [+1, -1])
def test_offset_clock_reads_its_error_with_either_sign(sign):
    result = lock.evaluate(make_run(lambda t: TARGET * (1 + sign * 150e-6)), LOW, VDD)
    assert result["freq_err_ppm"] == pytest.approx(150, rel=0.02)
    assert result["settle_err_pct"] == pytest.approx(0.015, rel=0.02)


def test_slow_settling_sets_lock_time_and_late_error():
    # 2% error decaying with 4 us: under 0.1% after 2 + 4 ln 20 = 14 us
    run = make_run(lambda t: TARGET * (1 + 0.02 * np.exp(-max(t - 2e-6, 0) / 4e-6)))
    result = lock.evaluate(run, LOW, VDD)
    assert 10 < result["lock_time_us"] < 14
    late = 0.02 * np.exp(-(24 - 2) / 4) * 100
    assert result["settle_err_pct"] == pytest.approx(late, rel=0.3)


def test_late_burst_is_the_worst_window():
    run = make_run(lambda t: TARGET * (1.002 if 29e-6 < t < 29.5e-6 else 1.0))
    result = lock.evaluate(run, LOW, VDD)
    # a least-squares slope weighs the phase rate by 6x(1 - x) over the window, so a
    # burst over the middle quarter reads 0.2% times the kernel's middle-quarter area
    kernel = (lambda x: 3 * x**2 - 2 * x**3)(np.array([0.375, 0.625]))
    assert result["settle_err_pct"] == pytest.approx(0.2 * np.diff(kernel)[0], rel=0.05)


def test_missing_divider_edges_are_counted():
    assert lock.evaluate(make_run(lambda t: TARGET), LOW, VDD)["div_edges"] == 128
    assert lock.evaluate(make_run(lambda t: TARGET, div_edges=False), LOW, VDD)["div_edges"] == 0


def test_short_or_garbled_runs_raise():
    run = make_run(lambda t: TARGET)
    with pytest.raises(ValueError):
        lock.evaluate(run[: len(run) // 2], LOW, VDD)
    with pytest.raises(ValueError):
        lock.evaluate(run[:, :10], LOW, VDD)


def test_span_is_reference_cycles_97_to_128():
    # on target only over cycles 97 to 128 (24.25 to 32.25 us), 5% fast elsewhere: a span one
    # cycle off reads about 150 ppm
    start, stop = 24.25e-6, 32.25e-6
    run = make_run(lambda t: TARGET * (1.0 if start <= t < stop else 1.05))
    assert lock.evaluate(run, LOW, VDD)["freq_err_ppm"] < 20


IDD = dict(name="idd", n_int=60, frac=0, stop=16.3e-6)


def test_supply_current_read_once_locked():
    target = 4e6 * 60
    result = lock.evaluate(make_run(lambda t: target, idda=-512e-6, stop=16.3e-6), IDD, VDD)
    assert result["analog_ua"] == pytest.approx(512, rel=1e-6)
    assert result["idd_freq_err_pct"] < 1e-3


def test_supply_current_window_sees_an_unlocked_output():
    target = 4e6 * 60
    run = make_run(lambda t: target * (1.002 if t > 15e-6 else 1.0), stop=16.3e-6)
    assert lock.evaluate(run, IDD, VDD)["idd_freq_err_pct"] > 0.1


@pytest.mark.parametrize("offset", [+0.08, -0.05])
def test_preset_frequency_is_read_before_release_with_its_sign(offset):
    # the preset frequency holds until release; the loop then pulls to the target
    run = make_run(lambda t: TARGET * (1 + offset) if t < 2e-6 else TARGET)
    result = lock.evaluate(run, LOW, VDD)
    assert result["preset_freq_pct"] == pytest.approx(100 * offset, rel=0.01)


def test_preset_frequency_reads_the_last_half_microsecond_of_reset():
    # 20% high until 1.5 us, 10% high from there to release: only the second counts
    run = make_run(lambda t: TARGET * (1.2 if t < 1.5e-6 else 1.1 if t < 2e-6 else 1.0))
    result = lock.evaluate(run, LOW, VDD)
    assert result["preset_freq_pct"] == pytest.approx(10, abs=0.3)
