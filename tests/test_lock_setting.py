import pytest

from benchload import load

lock = load("lock")


def whole(mode, corner, seed=""):
    return lock.setting_for("whole", mode, {"SIGNOFF_CORNER": corner, "SIGNOFF_SEED": seed})


def test_corner_runs_at_2e3():
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert whole("low", corner) == lock.TRAP_2E3
    assert whole("high", "tt") == lock.TRAP_2E3
    assert whole("high", "ff_hot") == lock.TRAP_2E3


def test_samples_and_high_slow_corner_at_5e3():
    assert whole("low", "tt", "1") == lock.TRAP_5E3
    assert whole("high", "tt", "3") == lock.TRAP_5E3
    assert whole("high", "ff_hot", "2") == lock.TRAP_5E3
    assert whole("high", "ss_cold") == lock.TRAP_5E3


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


def test_a_stopped_run_is_retried_tighter_then_at_gear():
    first, retry, last = lock.attempts(lock.TRAP_5E3)
    assert first == lock.TRAP_5E3
    assert retry["method"] == "trap" and retry["reltol"] == pytest.approx(4e-3)
    assert retry["xtrtol"] == lock.TRAP_5E3["xtrtol"]
    assert last == lock.FALLBACK
    assert lock.attempts(lock.TRAP_2E3)[1]["reltol"] == pytest.approx(1.6e-3)
    # the asked-for setting itself is left as it was
    assert lock.TRAP_5E3["reltol"] == 5e-3


def fake_deck(outcomes):
    """A stand-in for run_deck that writes each outcome's log in turn and fails on any but ok."""
    calls = []

    def run(deck, log):
        text = outcomes[len(calls)]
        calls.append((deck.parent / "lock.params").read_text())
        log.write_text(text)
        if text != "ok":
            raise RuntimeError(text)
    return run, calls


def lock_env():
    return {"SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "tt", "SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}


@pytest.fixture
def logic_so(tmp_path, monkeypatch):
    monkeypatch.setattr(lock, "ROOT", tmp_path)
    (tmp_path / "build" / "logic").mkdir(parents=True)
    (tmp_path / "build" / "logic" / "fracn_logic_netlist.so").write_text("")
    return tmp_path


@pytest.mark.parametrize("stops, kept", [(0, 0), (1, 1), (2, 2)])
def test_each_stop_moves_to_the_next_setting(logic_so, monkeypatch, stops, kept):
    run, calls = fake_deck(["Timestep too small"] * stops + ["ok"])
    monkeypatch.setattr(lock, "run_deck", run)
    case = dict(lock.CASES["low"], name="low")
    fallback, current = lock.run_lock(logic_so, case, 1, lock_env(), lock.TRAP_5E3)
    assert fallback == kept and current == lock.attempts(lock.TRAP_5E3)[kept]
    assert len(calls) == stops + 1
    reltols = [("trap", "0.005"), ("trap", "0.004"), ("gear", "0.001")][: stops + 1]
    assert [f".option method={m} reltol={r}\n" in text for (m, r), text in zip(reltols, calls)] == [True] * (stops + 1)
    assert (logic_so / "lock.log").read_text() == "ok"


def test_a_third_stop_or_another_error_fails(logic_so, monkeypatch):
    case = dict(lock.CASES["low"], name="low")
    run, _ = fake_deck(["Timestep too small"] * 3)
    monkeypatch.setattr(lock, "run_deck", run)
    with pytest.raises(RuntimeError):
        lock.run_lock(logic_so, case, 1, lock_env(), lock.TRAP_5E3)
    run, calls = fake_deck(["singular matrix", "ok"])
    monkeypatch.setattr(lock, "run_deck", run)
    with pytest.raises(RuntimeError):
        lock.run_lock(logic_so, case, 1, lock_env(), lock.TRAP_5E3)
    assert len(calls) == 1


def test_band_bottoms_run_at_2e3_at_every_corner():
    for corner in ("tt", "ss_cold", "ff_hot"):
        assert whole("low_bottom", corner) == lock.TRAP_2E3
        assert whole("high_bottom", corner) == lock.TRAP_2E3


def test_band_bottoms_lock_at_the_lowest_word_of_each_range():
    for mode, target in (("low_bottom", 62e6), ("high_bottom", 122e6), ("low", 118e6), ("high", 238e6)):
        case = lock.CASES[mode]
        frequency = 4e6 * (case["n_int"] + case["frac"] / 65536)
        assert frequency == pytest.approx(target)
        low, high = case["band"]
        assert low <= frequency <= high
    assert lock.CASES["low_bottom"]["range_bit"] == 0 and lock.CASES["high_bottom"]["range_bit"] == 1
