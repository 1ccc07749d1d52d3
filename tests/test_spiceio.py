import numpy as np
import pytest

from meas import spiceio

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_reads_columns():
    data = spiceio.read_wrdata(CASES / "spiceio_two_vectors.txt")
    assert data.shape == (3, 4)
    assert data[2, 3] == pytest.approx(-2.5e-6)


@pytest.mark.parametrize("name", ["spiceio_ragged.txt", "spiceio_text.txt", "spiceio_empty.txt", "no_such_file.txt"])
def test_bad_files_raise(name):
    with pytest.raises((ValueError, OSError)):
        spiceio.read_wrdata(CASES / name)
