"""Bit-exact reference of the fractional-N modulator and divider sequence."""

from dataclasses import dataclass

import numpy as np

# Integer units: one LSB is 2**-15 of a unit of y, so x = 2F/65536 - 1 is exactly F - 32768.
FRACTION_BITS = 15
ONE = 1 << FRACTION_BITS

N_MIN, N_MAX = 15, 60
F_MAX = (1 << 16) - 1

LFSR_WIDTH = 23
LFSR_TAPS = (22, 17)
LFSR_SEED = 0x1A5F3C

# Dither is 8 LFSR bits placed to span +-0.25 in units of y. A span of +-0.5 pushed the
# quantizer input to 8.7 for words near either end of the range, past the +-8 it may use.
DITHER_BITS = 8
DITHER_SHIFT = FRACTION_BITS - DITHER_BITS - 1

# Every datapath register in the RTL is this wide; the reference refuses to go past it.
STATE_WIDTH = 22

# Rounded coefficients of the NTF (1 + n1 z^-1 + z^-2)(1 - z^-1) / (1 + d1 z^-1 + d2 z^-2 + d3 z^-3)
N1 = -(2 - 1 / 16 - 1 / 32)
D1 = -(1 / 8 + 1 / 32)
D2 = 1 / 4 + 1 / 16
D3 = 1 / 8 + 1 / 16

TARGET_ZEROS = (1.0, np.exp(1j * np.arccos(1.908 / 2)), np.exp(-1j * np.arccos(1.908 / 2)))
TARGET_POLES = (-0.3691,
                0.5227 / 2 + 1j * np.sqrt(0.5018 - (0.5227 / 2) ** 2),
                0.5227 / 2 - 1j * np.sqrt(0.5018 - (0.5227 / 2) ** 2))


def rounded_ntf():
    """Numerator and denominator of the implemented NTF, in powers of z^-1."""
    numerator = np.polymul([1.0, -1.0], [1.0, N1, 1.0])
    denominator = np.array([1.0, D1, D2, D3])
    return numerator, denominator


def target_ntf():
    return np.real(np.poly(TARGET_ZEROS)), np.real(np.poly(TARGET_POLES))


def _check_word(name, value, low, high):
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, np.integer)):
        raise TypeError(f"{name} must be an integer, got {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low} to {high}")
    return int(value)


def _fits(value):
    return -(1 << (STATE_WIDTH - 1)) <= value < (1 << (STATE_WIDTH - 1))


@dataclass
class Record:
    y: np.ndarray
    m: np.ndarray
    quantizer_input: np.ndarray


class Modulator:
    """Dithered error-feedback modulator, one call of step() per divider cycle.

    The form is that of "Analysis and evaluation of a Sigma-Delta fractional
    frequency synthesizer" (Carlos III University of Madrid, 2011), chapter 3,
    section 3.1, taken to third order with the rounded coefficients above.

    The feedback filter keeps g, the running sum of y - x, as exact state. The
    truncated shift-and-add terms then only colour the noise, and the mean of y
    stays exactly x because g is bounded.
    """

    def __init__(self, frac):
        self.x = _check_word("frac", frac, 0, F_MAX) - (1 << 15)
        self.lfsr = LFSR_SEED
        self.g1 = self.g2 = self.g3 = 0
        self.e1 = self.e2 = 0

    def dither(self):
        for _ in range(DITHER_BITS):
            feedback = ((self.lfsr >> LFSR_TAPS[0]) ^ (self.lfsr >> LFSR_TAPS[1])) & 1
            self.lfsr = ((self.lfsr << 1) | feedback) & ((1 << LFSR_WIDTH) - 1)
        low = self.lfsr & ((1 << DITHER_BITS) - 1)
        if low >= 1 << (DITHER_BITS - 1):
            low -= 1 << DITHER_BITS
        return low << DITHER_SHIFT

    def step(self):
        """Advance one sample; returns (y, quantizer input in LSB)."""
        g1, g2, g3, e1, e2 = self.g1, self.g2, self.g3, self.e1, self.e2

        # u = x - g1 - (d1 g1 + d2 g2 + d3 g3) + (n1 e1 + e2)
        u = (self.x - g1
             + (g1 >> 3) + (g1 >> 5)
             - (g2 >> 2) - (g2 >> 4)
             - (g3 >> 3) - (g3 >> 4)
             - 2 * e1 + (e1 >> 4) + (e1 >> 5)
             + e2)
        v = u + self.dither()

        level = min(max(v >> (FRACTION_BITS + 1), -4), 3)
        y = 2 * level + 1

        e0 = (y << FRACTION_BITS) - u
        g0 = g1 + (y << FRACTION_BITS) - self.x
        for name, value in (("u", u), ("v", v), ("e", e0), ("g", g0)):
            if not _fits(value):
                raise OverflowError(f"{name} = {value} does not fit {STATE_WIDTH} bits")

        self.g3, self.g2, self.g1 = g2, g1, g0
        self.e2, self.e1 = e1, e0
        return y, v


def run(n_int, frac, length):
    """y, M and quantizer input for the first `length` divider cycles after reset.

    The divider counts m[0] = N first, from the reset value y = -1, and
    m[k] = N - 3 + (y[k-1] + 7) / 2 after that.
    """
    n_int = _check_word("n_int", n_int, N_MIN, N_MAX)
    length = _check_word("length", length, 1, 1 << 26)

    modulator = Modulator(frac)
    y = np.empty(length, dtype=np.int64)
    v = np.empty(length, dtype=np.int64)
    for k in range(length):
        y[k], v[k] = modulator.step()

    m = np.empty(length, dtype=np.int64)
    m[0] = n_int
    m[1:] = n_int - 3 + (y[:-1] + 7) // 2
    return Record(y=y, m=m, quantizer_input=v / ONE)


def main():
    import argparse

    parser = argparse.ArgumentParser(description="Print the divider sequence after reset.")
    parser.add_argument("n_int", type=int)
    parser.add_argument("frac", type=int)
    parser.add_argument("length", type=int)
    args = parser.parse_args()

    record = run(args.n_int, args.frac, args.length)
    for k in range(args.length):
        print(k, record.y[k], record.m[k], f"{record.quantizer_input[k]:.5f}")


if __name__ == "__main__":
    main()
