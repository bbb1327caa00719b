from pathlib import Path

import numpy as np
import pytest

from ragsum.bits import BitstreamError, read_bits, write_bits
from ragsum.waves import WaveError, edges, mean_over, read_wrdata, sample

CASES = Path(__file__).parent / "cases"


def test_bits_map_to_plus_minus_one():
    assert read_bits(CASES / "bits_good.txt").tolist() == [1, -1, 1, 1, -1]


def test_bits_round_trip(tmp_path):
    bits = np.array([1, 1, -1, 1, -1, -1])
    write_bits(tmp_path / "b.txt", bits)
    assert read_bits(tmp_path / "b.txt").tolist() == bits.tolist()


@pytest.mark.parametrize("name", ["bits_garbled.txt", "bits_empty.txt", "no_such_file.txt"])
def test_bad_bitstreams_fail(name):
    with pytest.raises((BitstreamError, FileNotFoundError)):
        read_bits(CASES / name)


def test_wrdata_columns():
    waves = read_wrdata(CASES / "wrdata_good.txt", ["a", "b"])
    assert waves["a"].tolist() == [0, 1, 0]
    assert waves["b"].tolist() == [1, 1, 3]


@pytest.mark.parametrize("name,names", [
    ("wrdata_short_row.txt", ["a", "b"]),
    ("wrdata_good.txt", ["a"]),
    ("no_such_file.txt", ["a"]),
])
def test_bad_wrdata_fails(name, names):
    with pytest.raises(WaveError):
        read_wrdata(CASES / name, names)


def test_edges_tell_rising_from_falling():
    time = np.arange(0, 10.0)
    values = np.array([0, 0, 1, 1, 1, 0, 0, 1, 1, 0], dtype=float)
    assert edges(time, values, 0.5, rising=True).tolist() == [1.5, 6.5]
    assert edges(time, values, 0.5, rising=False).tolist() == [4.5, 8.5]


def test_sample_and_mean():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 2.0])
    assert sample(time, values, [0.5, 1.5]).tolist() == [1.0, 2.0]
    assert mean_over(time, values, 0.0, 2.0) == pytest.approx(1.5)
    with pytest.raises(WaveError):
        sample(time, values, [3.0])
