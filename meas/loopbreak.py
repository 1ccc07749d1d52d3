"""Unity-gain frequency and phase margin from a broken-loop AC sweep."""

import numpy as np


def checked(freq, loop_gain):
    """Frequency and complex loop gain as arrays, rejected unless the gain is above one at
    the lowest frequency of a positive, rising sweep."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop_gain.shape or freq.size < 2:
        raise ValueError("frequency and loop gain must be 1-D arrays of one length, two points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop_gain))):
        raise ValueError("frequency and loop gain must be finite")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequency must be positive and rising")
    magnitude = np.abs(loop_gain)
    if np.any(magnitude == 0):
        raise ValueError("loop gain is zero at some frequency")
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below one at the lowest frequency")
    return freq, loop_gain


def crossing_margin(freq, loop_gain, phase):
    """Frequency of the first fall through |T| = 1, and the least 180 + phase (degrees)
    over every crossing of |T| = 1."""
    gain_db = 20 * np.log10(np.abs(loop_gain))
    logf = np.log10(freq)
    above = gain_db >= 0
    crossing = np.nonzero(above[:-1] != above[1:])[0]
    falling = [i for i in crossing if above[i]]
    if not falling:
        raise ValueError("loop gain never falls through one inside the sweep")

    def at_crossing(i):
        share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
        return (10 ** (logf[i] + share * (logf[i + 1] - logf[i])),
                phase[i] + share * (phase[i + 1] - phase[i]))

    unity_hz = at_crossing(falling[0])[0]
    margin = min(180.0 + at_crossing(i)[1] for i in crossing)
    return float(unity_hz), float(margin)


def margins(freq, loop_gain):
    """Unity-gain frequency (Hz) and phase margin (degrees) of a return ratio.

    loop_gain is the complex return ratio T = A beta, which is positive and
    above one at the lowest frequency of a negative-feedback loop. The
    frequency is that of the first fall through |T| = 1. The margin is the
    least one over every crossing of |T| = 1, so a loop whose gain comes
    back above one at high frequency is judged at its worst crossing.
    """
    freq, loop_gain = checked(freq, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 90:
        raise ValueError(f"loop gain phase is {phase[0]:.0f} degrees at the lowest frequency: feedback sign is wrong")
    return crossing_margin(freq, loop_gain, phase)
