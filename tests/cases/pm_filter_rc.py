"""Writes pm_filter_rc.txt: Z = R + 1/(jwC) with R 3.84 kohm and C 777 pF, 1 kHz to 100 MHz, in wrdata columns."""

import sys
from pathlib import Path

import numpy as np

R = 3.84e3
C = 777e-12


def series_rc():
    frequency = np.logspace(3, 8, 201)
    return frequency, R + 1 / (2j * np.pi * frequency * C)


def main(path):
    frequency, impedance = series_rc()
    with open(path, "w") as handle:
        for f, value in zip(frequency, impedance):
            handle.write(f" {f:.10e}  {value.real:.10e}  {value.imag:.10e} \n")


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).with_suffix(".txt"))
