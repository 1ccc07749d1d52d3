"""Phase margin of the charge-pump loop from its sampled open-loop gain."""

import numpy as np

from meas import loopbreak, trim


def open_loop(freq, transimpedance, icp, kvco, ratio, delay):
    """L(jw) = Icp Z(jw) Kvco / (N jw) exp(-jw delay).

    icp in A, transimpedance in ohm (pump current to control voltage), kvco in Hz/V,
    delay in s. With Kvco in Hz/V the 2 pi of the VCO and of the phase detector cancel."""
    freq = np.asarray(freq, dtype=float)
    transimpedance = np.asarray(transimpedance, dtype=complex)
    if freq.ndim != 1 or freq.shape != transimpedance.shape:
        raise ValueError("frequency and transimpedance must be 1-D arrays of one length")
    values = [icp, kvco, ratio, delay]
    if not all(np.isfinite(value) for value in values):
        raise ValueError(f"loop constants must be finite: {values}")
    if icp <= 0 or kvco <= 0 or ratio <= 0 or delay < 0:
        raise ValueError(f"pump current, VCO gain and ratio must be positive, delay not negative: {values}")
    s = 2j * np.pi * freq
    return icp * transimpedance * kvco / (ratio * s) * np.exp(-s * delay)


def phase_margin(freq, loop_gain):
    """Crossover (Hz) and phase margin (degrees) of a type-2 loop gain L.

    L has two integrators, so its phase sits near -180 degrees at the lowest frequency,
    where its magnitude must be above one. The crossover is the first fall through
    |L| = 1; the margin is the least 180 + phase over every crossing of |L| = 1."""
    freq, loop_gain = loopbreak.checked(freq, loop_gain)

    # np.angle splits -180 degrees, so the unwrapped phase is moved by whole turns to start near it
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    phase -= 360.0 * np.round((phase[0] + 180.0) / 360.0)
    if abs(phase[0] + 180.0) > 60.0:
        raise ValueError(f"loop gain phase is {phase[0]:.0f} degrees at the lowest frequency, not near -180")
    return loopbreak.crossing_margin(freq, loop_gain, phase)


def least(margins):
    """Index and value of the smallest margin in a sequence."""
    values = np.asarray(margins, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("no margins")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"margins must be finite: {values}")
    index = int(np.argmin(values))
    return index, float(values[index])


def slope_at(vctrls, freqs, vctrl):
    """VCO gain in Hz/V at vctrl, from central differences on the rising part of a sampled curve."""
    if not np.isfinite(vctrl):
        raise ValueError("points must be finite")
    vctrls, freqs = trim.rising_part(vctrls, freqs, 3)
    if not vctrls[0] <= vctrl <= vctrls[-1]:
        raise ValueError(f"{vctrl:.3f} V lies outside the rising curve, {vctrls[0]:.3f} to {vctrls[-1]:.3f} V")
    return float(np.interp(vctrl, vctrls, np.gradient(freqs, vctrls)))
