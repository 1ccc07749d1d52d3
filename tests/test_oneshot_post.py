import numpy as np
import pytest

from tests.benchload import load
from tests.test_pfd_post import VDD, wave

oneshot = load("oneshot_post")

REF = [(50e-9, 150e-9), (300e-9, 400e-9)]
OFF = [(50.3e-9, 130.3e-9), (300.3e-9, 395.3e-9)]


def signals(ref=REF, off=OFF, offb_shift=0.0):
    t = np.arange(0.0, 500e-9, 20e-12)
    offb = wave(t, [(a + offb_shift, b + offb_shift) for a, b in off], False)
    return t, wave(t, ref, True), wave(t, off, True), offb


def test_known_widths_and_margins():
    widths, margins = oneshot.oneshot_timing(*signals(offb_shift=0.2e-9), VDD / 2)
    assert widths == pytest.approx([80.2e-9, 95.2e-9], abs=1e-11)
    assert margins == pytest.approx([19.5e-9, 4.5e-9], abs=1e-11)


def test_pulse_past_ref_high_gives_negative_margin():
    late = [(50.3e-9, 152.3e-9), (300.3e-9, 380.3e-9)]
    _, margins = oneshot.oneshot_timing(*signals(off=late), VDD / 2)
    assert margins.min() == pytest.approx(-2.3e-9, abs=1e-11)


def test_worst_width_in_either_order():
    assert oneshot.worst_width([62.0, 90.0]) == 62.0
    assert oneshot.worst_width([90.0, 62.0]) == 62.0
    assert oneshot.worst_width([70.0, 97.0]) == 97.0
    assert oneshot.worst_width([97.0, 70.0]) == 97.0


def test_swapped_or_missing_signals_raise():
    t, ref, off, offb = signals()
    with pytest.raises(ValueError):
        oneshot.oneshot_timing(t, ref, offb, off, VDD / 2)
    with pytest.raises(ValueError):
        oneshot.oneshot_timing(*signals(off=OFF[:1]), VDD / 2)
    with pytest.raises(ValueError):
        oneshot.oneshot_timing(t, ref, off, np.full_like(t, VDD), VDD / 2)
    with pytest.raises(ValueError):
        oneshot.worst_width([])


def test_bad_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        oneshot.main()
    (tmp_path / "oneshot_edges.txt").write_text("0 0 0 1.2\n1e-9 0 0 1.2\n")
    with pytest.raises(ValueError):
        oneshot.main()
