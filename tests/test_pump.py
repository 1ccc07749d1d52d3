import numpy as np
import pytest

from meas import pump

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def case_paths():
    return [CASES / f"pump_{state}.txt" for state in ("idle", "up", "dn", "off")]


def test_known_case():
    # DN is 19 uA at 0.35 V and 20 uA at 0.75 V, UP is 20 uA, the idle state carries 0.5 uA
    figures = pump.pump_figures(*case_paths())
    assert figures["mismatch_pct"] == pytest.approx(100 / 19.5, rel=1e-6)
    assert figures["up_ua"] == pytest.approx(20.0, rel=1e-6)
    assert figures["dn_ua"] == pytest.approx(19.5, rel=1e-6)
    assert figures["off_ua"] == pytest.approx(21.0, rel=1e-6)


def test_idle_state_is_taken_out():
    vpump = np.linspace(0.31, 0.79, 13)
    idle = np.full_like(vpump, 3e-6)
    i_up, i_dn, i_off = pump.branch_currents(idle, idle + 20e-6, idle - 20e-6, idle - 20e-6)
    assert np.allclose(i_up, 20e-6) and np.allclose(i_dn, 20e-6) and np.allclose(i_off, 20e-6)
    assert pump.mismatch_pct(vpump, i_up, i_dn) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("low_end_worse", [True, False])
def test_worst_point_in_either_order(low_end_worse):
    vpump = np.linspace(0.31, 0.79, 49)
    i_up = np.full_like(vpump, 20e-6)
    ramp = np.interp(vpump, [0.35, 0.75], [18e-6, 19.5e-6] if low_end_worse else [19.5e-6, 18e-6])
    ramp[(vpump < 0.34) | (vpump > 0.76)] = 5e-6
    assert pump.mismatch_pct(vpump, i_up, ramp) == pytest.approx(100 * 2 / 19, rel=1e-6)


def test_swapped_states_raise():
    idle, up, dn, off = case_paths()
    with pytest.raises(ValueError):
        pump.pump_figures(idle, dn, up, off)


@pytest.mark.parametrize("name", ["pump_garbled.txt", "pump_short.txt", "no_such_file.txt"])
def test_bad_input_raises(name):
    idle, up, dn, off = case_paths()
    with pytest.raises((ValueError, OSError)):
        pump.pump_figures(idle, CASES / name, dn, off)
