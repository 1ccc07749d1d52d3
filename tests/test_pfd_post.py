import numpy as np
import pytest

from tests.benchload import load

pfd = load("pfd_post")

VDD = 1.2
EDGE = 40e-12


def wave(t, pulses, high):
    """Trapezoid pulses crossing VDD/2 at each (start, stop), starting low or high."""
    points_t, points_v = [0.0], [0.0 if high else VDD]
    for start, stop in pulses:
        for at, rise in ((start, high), (stop, not high)):
            points_t += [at - EDGE / 2, at + EDGE / 2]
            points_v += [0.0, VDD] if rise else [VDD, 0.0]
    points_t.append(t[-1])
    points_v.append(points_v[-1])
    return np.interp(t, points_t, points_v)


def outputs(up_pulses, dn_pulses, upb_shift=0.0, dnb_shift=0.0):
    t = np.arange(0.0, 600e-9, 2e-12)
    up = wave(t, up_pulses, True)
    dn = wave(t, dn_pulses, True)
    upb = wave(t, [(a + upb_shift, b + upb_shift) for a, b in up_pulses], False)
    dnb = wave(t, [(a + dnb_shift, b + dnb_shift) for a, b in dn_pulses], False)
    return t, up, upb, dn, dnb


# UP sets first in cycle one and DN first in cycle two
UP = [(50e-9, 52.4e-9), (302e-9, 302.3e-9)]
DN = [(52e-9, 52.35e-9), (300e-9, 302.32e-9)]


def test_known_delays_and_skew():
    delays, skew = pfd.pfd_timing(*outputs(UP, DN, upb_shift=-12e-12, dnb_shift=25e-12), VDD / 2)
    assert delays == pytest.approx([350e-12, 300e-12], abs=1e-12)
    assert skew == pytest.approx(25e-12, abs=1e-12)


def test_worst_delay_in_either_order():
    assert pfd.worst_delay([255.0, 480.0]) == 255.0
    assert pfd.worst_delay([480.0, 255.0]) == 255.0
    assert pfd.worst_delay([270.0, 495.0]) == 495.0
    assert pfd.worst_delay([495.0, 270.0]) == 495.0


def test_swapped_outputs_raise():
    t, up, upb, dn, dnb = outputs(UP, DN)
    with pytest.raises(ValueError):
        pfd.pfd_timing(t, upb, up, dn, dnb, VDD / 2)


def test_missing_pulse_raises():
    t, up, upb, dn, dnb = outputs(UP, DN)
    with pytest.raises(ValueError):
        pfd.pfd_timing(*outputs(UP, DN[:1]), VDD / 2)
    with pytest.raises(ValueError):
        pfd.pfd_timing(t, up, np.full_like(t, VDD), dn, dnb, VDD / 2)
    with pytest.raises(ValueError):
        pfd.worst_delay([])


def test_bad_file_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(OSError):
        pfd.main()
    (tmp_path / "pfd_edges.txt").write_text("0 0 1.2 0 1.2\n1e-9 0 1.2 0 1.2\n")
    with pytest.raises(ValueError):
        pfd.main()
