"""wrdata reader tests."""

from pathlib import Path

import pytest

from measure.extract import MeasureError
from measure.table import read_complex, read_raw, read_wrdata

from rawfile import write_noise_raw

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


# binary rawfile
def test_reads_noise_plot(tmp_path):
    vectors = read_raw(write_noise_raw(tmp_path / "noise.raw"))
    assert vectors["frequency"][0] == pytest.approx(1e3)
    assert vectors["frequency"][-1] == pytest.approx(1e9)
    assert vectors["onoise_spectrum"].size == 31
    assert vectors["onoise_rin"][0] == pytest.approx(1e-9)


def test_rejects_truncated_raw(tmp_path):
    data = write_noise_raw(tmp_path / "noise.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "cut.raw")


def test_rejects_garbled_raw_header(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(write_noise_raw(tmp_path / "bad.raw", points="xx"))


def test_rejects_text_as_raw():
    with pytest.raises(MeasureError):
        read_raw(CASES / "ac_two_vectors.txt")


def test_rejects_other_plot(tmp_path):
    path = write_noise_raw(tmp_path / "noise.raw", plotname="Integrated Noise")
    with pytest.raises(MeasureError):
        read_raw(path, "Noise Spectral Density Curves")
    path = write_noise_raw(tmp_path / "noise.raw")
    assert "onoise_spectrum" in read_raw(path, "Noise Spectral Density Curves")
