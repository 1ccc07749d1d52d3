"""Charge-pump branch currents and UP/DN mismatch from the four-state sweep."""

import numpy as np

from meas.spiceio import read_wrdata

WINDOW = (0.35, 0.75)
REFERENCE_V = 0.55


def read_sweep(path):
    """vpump and pump current (into vpump, A) from a two-column wrdata file."""
    data = read_wrdata(path)
    if data.shape[1] != 2:
        raise ValueError(f"{path}: expected vpump and one current, got {data.shape[1]} columns")
    return data[:, 0], data[:, 1]


def branch_currents(idle, up, dn, offset):
    """UP, DN and OFFSET currents, each positive when the branch works.

    Every state is taken against the all-idle state, which removes the
    follower and leakage currents that reach vpump in every state.
    """
    idle, up, dn, offset = (np.asarray(x, dtype=float) for x in (idle, up, dn, offset))
    if not (idle.shape == up.shape == dn.shape == offset.shape) or idle.ndim != 1:
        raise ValueError("the four states must be 1-D sweeps of one length")
    return up - idle, idle - dn, idle - offset


def mismatch_pct(vpump, i_up, i_dn, window=WINDOW):
    """Largest |I_up - I_dn| over their mean, in percent, for vpump inside the window."""
    vpump, i_up, i_dn = (np.asarray(x, dtype=float) for x in (vpump, i_up, i_dn))
    _check_grid(vpump, window)
    low, high = window
    inside = (vpump > low) & (vpump < high)
    points = np.concatenate(([low], vpump[inside], [high]))
    up = np.interp(points, vpump, i_up)
    dn = np.interp(points, vpump, i_dn)
    if np.any(up <= 0) or np.any(dn <= 0):
        raise ValueError("UP or DN current is not positive inside the window: a state is swapped or a branch is dead")
    mean = 0.5 * (up + dn)
    return float(np.max(np.abs(up - dn) / mean) * 100.0)


def pump_figures(idle_path, up_path, dn_path, offset_path):
    """mismatch_pct and up_ua, dn_ua, off_ua at 0.55 V from the four wrdata files."""
    sweeps = [read_sweep(path) for path in (idle_path, up_path, dn_path, offset_path)]
    vpump = sweeps[0][0]
    for other, _ in sweeps[1:]:
        if other.shape != vpump.shape or np.max(np.abs(other - vpump)) > 1e-9:
            raise ValueError("the four sweeps do not share one vpump grid")
    i_up, i_dn, i_off = branch_currents(*(current for _, current in sweeps))
    figures = {"mismatch_pct": mismatch_pct(vpump, i_up, i_dn)}
    for name, current in (("up_ua", i_up), ("dn_ua", i_dn), ("off_ua", i_off)):
        figures[name] = float(np.interp(REFERENCE_V, vpump, current) * 1e6)
    if figures["off_ua"] <= 0:
        raise ValueError("OFFSET current is not positive at 0.55 V")
    return figures


def _check_grid(vpump, window):
    if vpump.ndim != 1 or vpump.size < 3:
        raise ValueError("vpump sweep needs at least three points")
    if not np.all(np.isfinite(vpump)) or np.any(np.diff(vpump) <= 0):
        raise ValueError("vpump must be finite and rising")
    if vpump[0] > window[0] + 1e-9 or vpump[-1] < window[1] - 1e-9:
        raise ValueError(f"sweep {vpump[0]:.3f} to {vpump[-1]:.3f} V does not cover {window[0]} to {window[1]} V")
