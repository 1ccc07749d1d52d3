import numpy as np
import pytest

from meas import preset

VDD = 1.2
RELEASE = 2e-6
TARGET = 118e6


def run(f_before=125e6, f_after=130e6, c1_mv=3.0, vpump_mv=-1.5, ripple=0.004, stop=2.3e-6):
    t = np.arange(0, stop, 0.05e-9)
    f = np.where(t < RELEASE, f_before, f_after)
    phase = 2 * np.pi * np.cumsum(f) * 0.05e-9
    clk = VDD / 2 * (1 + np.sin(phase))
    # sawtooth at 8 MHz around 0.6 V, so its mean over a reference cycle is 0.6 V
    vpre = 0.6 + ripple * (((t * 8e6) % 1.0) - 0.5)
    c1 = np.full_like(t, 0.6 + c1_mv / 1e3)
    vpump = np.full_like(t, 0.6 + vpump_mv / 1e3)
    vctrl = vpump.copy()
    idd = np.where(t < RELEASE, -1e-3, -1e-6)
    columns = [clk, vpre, c1, vpump, vctrl, idd]
    return np.column_stack([x for column in columns for x in (t, column)])


def test_known_frequency_and_error():
    result = preset.evaluate(run(), TARGET, VDD, RELEASE)
    assert result["freq_pct"] == pytest.approx(100 * (125 / 118 - 1), abs=0.05)
    assert result["after_pct"] == pytest.approx(100 * (130 / 118 - 1), abs=0.05)
    assert result["err_mv"] == pytest.approx(3.0, abs=0.05)
    assert result["vpre_v"] == pytest.approx(0.6, abs=1e-4)
    assert result["ripple_mv"] == pytest.approx(4.0, abs=0.1)
    assert result["drive_ua"] == pytest.approx(1000, rel=1e-3)


@pytest.mark.parametrize("c1_mv, vpump_mv, worst", [(3.0, -4.5, 4.5), (-4.5, 3.0, 4.5)])
def test_worse_of_c1_and_vpump(c1_mv, vpump_mv, worst):
    result = preset.evaluate(run(c1_mv=c1_mv, vpump_mv=vpump_mv), TARGET, VDD, RELEASE)
    assert result["err_mv"] == pytest.approx(worst, abs=0.05)


def test_slow_start_reads_negative():
    result = preset.evaluate(run(f_before=100e6), TARGET, VDD, RELEASE)
    assert result["freq_pct"] == pytest.approx(100 * (100 / 118 - 1), abs=0.05)


def test_short_run_fails():
    with pytest.raises(ValueError):
        preset.evaluate(run(stop=2.1e-6), TARGET, VDD, RELEASE)


def test_garbled_columns_fail():
    with pytest.raises(ValueError):
        preset.evaluate(run()[:, :-2], TARGET, VDD, RELEASE)


def test_no_clock_fails():
    data = run()
    data[:, 1] = 0.0
    with pytest.raises(ValueError):
        preset.evaluate(data, TARGET, VDD, RELEASE)


@pytest.mark.parametrize("values, worst", [([2.0, 14.0], 14.0), ([14.0, 2.0], 14.0), ([-1.0, 9.0], -1.0), ([9.0, -1.0], -1.0)])
def test_furthest_from_window_in_either_order(values, worst):
    assert preset.furthest_from_window(values) == worst


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_furthest_from_window_rejects_bad_input(values):
    with pytest.raises(ValueError):
        preset.furthest_from_window(values)
