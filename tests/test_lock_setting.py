import pytest

from benchload import load

lock = load("lock")


def whole(mode, corner, seed=""):
    return lock.setting_for("whole", mode, {"SIGNOFF_CORNER": corner, "SIGNOFF_SEED": seed})


def test_low_corners_and_high_typical_at_2e3():
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert whole("low", corner) == lock.TRAP_2E3
    assert whole("high", "tt") == lock.TRAP_2E3


def test_samples_and_other_high_corners_at_5e3():
    assert whole("low", "tt", "1") == lock.TRAP_5E3
    assert whole("high", "tt", "3") == lock.TRAP_5E3
    assert whole("high", "ss_cold") == lock.TRAP_5E3
    assert whole("high", "ff_hot") == lock.TRAP_5E3


def test_supply_current_run_at_5e3():
    assert whole("idd", "tt") == lock.TRAP_5E3


def test_clean_is_the_reference():
    assert lock.setting_for("clean", "high", {}) == lock.REFERENCE
    assert lock.REFERENCE["method"] == "gear" and lock.REFERENCE["reltol"] == 2e-4


def test_unknown_setting_fails():
    with pytest.raises(SystemExit):
        lock.setting_for("fast", "low", {"SIGNOFF_CORNER": "tt"})


def test_whole_run_needs_the_corner():
    with pytest.raises(KeyError):
        lock.setting_for("whole", "low", {})
