"""Choice of the coarse-trim code from VCO frequencies at the edges of the control window."""

import math

import numpy as np


def rising_part(vctrls, freqs, least):
    """The sampled curve sorted by control voltage, cut before the first point that does
    not rise, because the V2I limit flattens the top of the curve at the high codes."""
    vctrls = np.asarray(vctrls, dtype=float)
    freqs = np.asarray(freqs, dtype=float)
    if vctrls.ndim != 1 or vctrls.shape != freqs.shape or vctrls.size < least:
        raise ValueError(f"need {least} or more control voltages, each with one frequency")
    if not (np.all(np.isfinite(vctrls)) and np.all(np.isfinite(freqs))):
        raise ValueError("points must be finite")
    order = np.argsort(vctrls)
    vctrls, freqs = vctrls[order], freqs[order]
    if np.any(np.diff(vctrls) <= 0):
        raise ValueError("control voltages repeat")
    falls = np.nonzero(np.diff(freqs) <= 0)[0]
    if falls.size:
        vctrls, freqs = vctrls[: falls[0] + 1], freqs[: falls[0] + 1]
    if vctrls.size < least:
        raise ValueError(f"fewer than {least} rising points")
    return vctrls, freqs


def margin_pct(f_low_edge, f_high_edge, band_low, band_high):
    """Percent margin of one code: how far f(0.35 V) sits below the band's bottom and
    f(0.75 V) above its top, whichever is less. Negative when the band is not covered."""
    values = [float(f_low_edge), float(f_high_edge), float(band_low), float(band_high)]
    if not all(math.isfinite(v) for v in values):
        raise ValueError(f"frequencies must be finite: {values}")
    if not 0 < band_low < band_high:
        raise ValueError(f"band {band_low} to {band_high} is not a band")
    if f_low_edge <= 0 or f_high_edge <= 0:
        raise ValueError(f"frequencies must be positive: {f_low_edge}, {f_high_edge}")
    below = (band_low - f_low_edge) / band_low
    above = (f_high_edge - band_high) / band_high
    return 100.0 * min(below, above)


def choose_code(curves, band_low, band_high):
    """The code with the largest margin, and that margin in percent.

    curves maps each code to its frequencies at 0.35 V and 0.75 V. A tie goes to the
    lower code."""
    if not curves:
        raise ValueError("no codes measured")
    best = None
    for code in sorted(curves):
        pair = list(curves[code])
        if len(pair) != 2:
            raise ValueError(f"code {code}: expected two frequencies, got {len(pair)}")
        margin = margin_pct(pair[0], pair[1], band_low, band_high)
        if best is None or margin > best[1]:
            best = (code, margin)
    return best


def read_curves(path):
    """Codes and their two frequencies in Hz from a CSV file with the header code,f035_hz,f075_hz."""
    curves = {}
    with open(path) as handle:
        header = handle.readline().strip().replace(" ", "")
        if header != "code,f035_hz,f075_hz":
            raise ValueError(f"{path}: unexpected header {header!r}")
        for number, line in enumerate(handle, 2):
            if not line.strip():
                continue
            fields = line.split(",")
            if len(fields) != 3:
                raise ValueError(f"{path}:{number}: expected three fields")
            try:
                code = int(fields[0])
                pair = (float(fields[1]), float(fields[2]))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
            if code in curves:
                raise ValueError(f"{path}:{number}: code {code} repeated")
            curves[code] = pair
    if not curves:
        raise ValueError(f"{path}: no codes")
    return curves
