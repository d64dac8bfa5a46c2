"""wrdata reader tests."""

from pathlib import Path

import pytest

from measure.extract import MeasureError
from measure.table import read_complex, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_reads_two_vectors():
    x, (a, b) = read_wrdata(CASES / "ac_two_vectors.txt", 2)
    assert x.tolist() == [1e3, 1e6]
    assert a.tolist() == [1.0, 0.5]
    assert b.tolist() == [0.0, -0.5]
    f, h = read_complex(CASES / "ac_two_vectors.txt")
    assert h[1] == pytest.approx(0.5 - 0.5j)


@pytest.mark.parametrize("name", ["empty.txt", "garbled.txt", "short_row.txt", "missing.txt"])
def test_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name, 2)
