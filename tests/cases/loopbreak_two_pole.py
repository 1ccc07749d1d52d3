"""Writes loopbreak_two_pole.txt: 1000 / ((1 + s/p1)(1 + s/p2)), poles at 10 kHz and 10 MHz, in wrdata columns."""

import sys
from pathlib import Path

import numpy as np


def two_pole_loop():
    frequency = np.logspace(3, 10, 141)
    s = 2j * np.pi * frequency
    return frequency, 1000 / ((1 + s / (2 * np.pi * 1e4)) * (1 + s / (2 * np.pi * 1e7)))


def main(path):
    frequency, loop = two_pole_loop()
    with open(path, "w") as handle:
        for f, value in zip(frequency, loop):
            handle.write(f" {f:.8e}  {value.real:.8e}  {value.imag:.8e} \n")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".txt"))
