import sys
from pathlib import Path

import numpy as np
import pytest

from benchload import load
from meas import phasemargin

CASES = Path(__file__).parent / "cases"
DELAY = 125e-9

pm = load("pm")


def zero_pole(crossover=200e3, zero=50e3, pole=800e3):
    """K (1 + s/wz) / (s^2 (1 + s/wp)), scaled to cross one at the given frequency."""
    freq = np.logspace(3, 8, 401)
    s = 2j * np.pi * freq
    wz, wp, wc = (2 * np.pi * f for f in (zero, pole, crossover))
    gain = wc**2 * abs(1 + 1j * wc / wp) / abs(1 + 1j * wc / wz)
    return freq, gain * (1 + s / wz) / (s**2 * (1 + s / wp))


def test_zero_pole_known_answer():
    # crossover at the geometric mean of zero and pole: atan(4) - atan(1/4) = 61.93 degrees
    unity, margin = phasemargin.phase_margin(*zero_pole())
    assert unity == pytest.approx(200e3, rel=0.005)
    assert margin == pytest.approx(61.928, abs=0.1)


def test_delay_takes_its_phase_at_crossover():
    # exp(-s 125 ns) leaves the gain alone and takes 360 * 200 kHz * 125 ns = 9 degrees
    freq, loop = zero_pole()
    unity, margin = phasemargin.phase_margin(freq, loop * np.exp(-2j * np.pi * freq * DELAY))
    assert unity == pytest.approx(200e3, rel=0.005)
    assert margin == pytest.approx(61.928 - 9.0, abs=0.1)


def test_double_gain_moves_crossover():
    freq, loop = zero_pole()
    unity, margin = phasemargin.phase_margin(freq, 2 * loop)
    assert unity > 1.3 * 200e3
    assert margin < 61.928 - 2


def rc_loop(delay=DELAY, icp=20e-6, kvco=300e6, ratio=30):
    sys.path.insert(0, str(CASES))
    from pm_filter_rc import C, R

    freq, z = pm.read_transimpedance(CASES / "pm_filter_rc.txt")
    return phasemargin.open_loop(freq, z, icp, kvco, ratio, delay), freq, R, C


def rc_answer(R, C, delay=DELAY, icp=20e-6, kvco=300e6, ratio=30):
    # |a (R + 1/(jwC)) / (jw)| = 1 with a = Icp Kvco / N gives w^4 - a^2 R^2 w^2 - a^2 / C^2 = 0
    a = icp * kvco / ratio
    w = np.sqrt((a**2 * R**2 + np.sqrt(a**4 * R**4 + 4 * a**2 / C**2)) / 2)
    return w / (2 * np.pi), np.degrees(np.arctan(w * R * C) - w * delay)


def test_open_loop_known_answer():
    loop, freq, R, C = rc_loop()
    crossover, margin = rc_answer(R, C)
    unity, pm_deg = phasemargin.phase_margin(freq, loop)
    assert crossover == pytest.approx(131.8e3, rel=0.01)
    assert unity == pytest.approx(crossover, rel=0.005)
    assert pm_deg == pytest.approx(margin, abs=0.1)


def test_open_loop_delay_sign():
    loop, freq, R, C = rc_loop()
    bare, _, _, _ = rc_loop(delay=0)
    unity, delayed = phasemargin.phase_margin(freq, loop)
    _, undelayed = phasemargin.phase_margin(freq, bare)
    assert undelayed - delayed == pytest.approx(360 * unity * DELAY, abs=0.05)


def test_open_loop_gain_scale():
    # twice the pump current must read as twice the gain, not as the same loop
    _, freq, R, C = rc_loop()
    doubled, _, _, _ = rc_loop(icp=40e-6)
    crossover, margin = rc_answer(R, C, icp=40e-6)
    unity, pm_deg = phasemargin.phase_margin(freq, doubled)
    assert unity == pytest.approx(crossover, rel=0.005)
    assert pm_deg == pytest.approx(margin, abs=0.1)
    assert unity > 1.5 * rc_answer(R, C)[0]


@pytest.mark.parametrize("values, index, value", [([52.0, 47.5, 60.1], 1, 47.5), ([60.1, 47.5, 52.0], 1, 47.5),
                                                  ([45.2, 48.0], 0, 45.2), ([48.0, 45.2], 1, 45.2)])
def test_least_in_either_order(values, index, value):
    assert phasemargin.least(values) == (index, value)


@pytest.mark.parametrize("values", [[], [50.0, float("nan")], [[50.0, 40.0]]])
def test_least_bad_input(values):
    with pytest.raises(ValueError):
        phasemargin.least(values)


def test_slope_known_answer():
    # f = 100 MHz + 400 MHz/V^2 (v - 0.3)^2 has slope 800 MHz/V^2 (v - 0.3)
    vctrls = np.arange(0.325, 0.8001, 0.025)
    freqs = 100e6 + 400e6 * (vctrls - 0.3) ** 2
    assert phasemargin.slope_at(vctrls, freqs, 0.55) == pytest.approx(800e6 * 0.25, rel=1e-6)
    assert phasemargin.slope_at(vctrls[::-1], freqs[::-1], 0.55) == pytest.approx(800e6 * 0.25, rel=1e-6)


def test_slope_drops_flat_top():
    vctrls = [0.35, 0.45, 0.55, 0.65, 0.75]
    freqs = [40e6, 60e6, 80e6, 80e6, 80e6]
    assert phasemargin.slope_at(vctrls, freqs, 0.45) == pytest.approx(200e6)
    with pytest.raises(ValueError):
        phasemargin.slope_at(vctrls, freqs, 0.6)


def test_sign_and_range_errors():
    freq, loop = zero_pole()
    with pytest.raises(ValueError):
        phasemargin.phase_margin(freq, -loop)
    with pytest.raises(ValueError):
        phasemargin.phase_margin(freq, -loop * 1j)
    with pytest.raises(ValueError):
        phasemargin.phase_margin(freq[freq < 100e3], loop[freq < 100e3])
    with pytest.raises(ValueError):
        phasemargin.phase_margin(freq, loop / 1e12)
    spoiled = loop.copy()
    spoiled[20] = np.nan
    with pytest.raises(ValueError):
        phasemargin.phase_margin(freq, spoiled)
    with pytest.raises(ValueError):
        phasemargin.phase_margin(freq[::-1], loop[::-1])


@pytest.mark.parametrize("icp, kvco, ratio, delay", [(0, 300e6, 30, DELAY), (20e-6, -300e6, 30, DELAY),
                                                     (20e-6, 300e6, float("nan"), DELAY), (20e-6, 300e6, 30, -DELAY)])
def test_open_loop_bad_constants(icp, kvco, ratio, delay):
    freq, z = pm.read_transimpedance(CASES / "pm_filter_rc.txt")
    with pytest.raises(ValueError):
        phasemargin.open_loop(freq, z, icp, kvco, ratio, delay)


@pytest.mark.parametrize("name", ["pm_filter_garbled.txt", "pm_filter_real.txt", "pm_filter_short.txt"])
def test_bad_filter_file(name):
    with pytest.raises(ValueError):
        pm.read_transimpedance(CASES / name)


def test_missing_filter_file():
    with pytest.raises(OSError):
        pm.read_transimpedance(CASES / "pm_filter_absent.txt")


def test_band_points_include_edges():
    points = pm.band_points(60e6, 120e6)
    assert len(points) == 16
    assert points[0] == 60e6 and points[-1] == 120e6
    assert np.allclose(np.diff(points), 4e6)


def test_pump_current_outside_sweep_fails():
    vpump = np.arange(0.31, 0.7901, 0.01)
    current = np.full(vpump.shape, 20e-6)
    assert pm.current_at(vpump, current, 0.5) == pytest.approx(20e-6)
    with pytest.raises(ValueError):
        pm.current_at(vpump, current, 0.85)
    with pytest.raises(ValueError):
        pm.current_at(vpump, -current, 0.5)


def test_uncovered_band_prints_no_margin(monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(pm, "pick_code", lambda *args: (3, -6.05))

    def no_curve(*args, **kwargs):
        raise AssertionError("the curve of an uncovered band must not be read")

    monkeypatch.setattr(pm, "vco_curve", no_curve)
    pm.band_margin("high", tmp_path, {}, None)
    printed = capsys.readouterr().out
    assert "high_code = 3" in printed
    assert "high_deg" not in printed.replace("no high_deg", "")


def test_covered_band_reads_its_curve(monkeypatch, tmp_path):
    monkeypatch.setattr(pm, "pick_code", lambda *args: (1, 0.5))

    def curve(*args, **kwargs):
        raise RuntimeError("curve read")

    monkeypatch.setattr(pm, "vco_curve", curve)
    with pytest.raises(RuntimeError, match="curve read"):
        pm.band_margin("low", tmp_path, {}, None)
