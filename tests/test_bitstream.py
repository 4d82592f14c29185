"""Tests of the wrdata bitstream reader."""

from pathlib import Path

import numpy as np
import pytest

from sumtrim.bitstream import BitstreamError, ones_fraction, read_bits, read_wrdata, select

CASES = Path(__file__).resolve().parent / "cases"


def write(tmp_path, text, name="bit.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# good files

def test_plain_two_columns(tmp_path):
    path = write(tmp_path, " 0 1.2\n 1e-7 0.0\n 2e-7 1.25\n 3e-7 -0.05\n 4e-7 0.24\n 5e-7 0.96\n")
    bits = read_bits(path, 1.2)
    print(bits)
    assert bits.tolist() == [1, -1, 1, -1, -1, 1]


def test_named_pairs_by_index_and_name():
    path = CASES / "bit_two_vectors.txt"
    names, table = read_wrdata(path)
    print(names, table.shape)
    assert names == ["time", "v(bit)", "time", "v(clk)"]
    assert read_bits(path, 1.2).tolist() == [1, -1, 1, 1, -1]
    assert read_bits(path, 1.2, "V(BIT)").tolist() == [1, -1, 1, 1, -1]
    assert read_bits(path, 1.2, 1).tolist() == [-1, 1, -1, 1, 1]
    assert read_bits(path, 1.2, "v(clk)").tolist() == [-1, 1, -1, 1, 1]


def test_single_scale_without_header(tmp_path):
    path = write(tmp_path, "0 1.2 0\n1e-7 0 1.2\n2e-7 0 0\n")
    print(read_bits(path, 1.2, 1))
    assert read_bits(path, 1.2, 0).tolist() == [1, -1, -1]
    assert read_bits(path, 1.2, 1).tolist() == [-1, 1, -1]


def test_threshold_follows_vdd(tmp_path):
    path = write(tmp_path, "0 1.0\n1 0.1\n")
    assert read_bits(path, 1.0).tolist() == [1, -1]
    with pytest.raises(BitstreamError, match="from both rails"):
        read_bits(path, 1.8)


def test_lead_in_is_dropped_unjudged(tmp_path):
    # a latch output still at 0.81 V in the first row, as at the slow corner at t = 0
    path = write(tmp_path, "0 0.813\n1e-7 1.08\n2e-7 0.0\n3e-7 0.01\n")
    assert read_bits(path, 1.08, skip=1).tolist() == [1, -1, -1]
    assert read_bits(path, 1.08, skip=2).tolist() == [-1, -1]
    with pytest.raises(BitstreamError, match="row 1 value"):
        read_bits(path, 1.08)
    with pytest.raises(BitstreamError, match="none left"):
        read_bits(path, 1.08, skip=4)


def test_mid_rail_after_the_lead_in_fails(tmp_path):
    path = write(tmp_path, "0 0.813\n1e-7 1.08\n2e-7 0.6\n")
    with pytest.raises(BitstreamError, match="row 3 value"):
        read_bits(path, 1.08, skip=1)


# bad files

@pytest.mark.parametrize("text, message", [
    ("", "no data rows"),
    ("\n\n", "no data rows"),
    (" time v(bit)\n", "no data rows"),
    ("0 1.2\n1e-7 one\n", "not numeric"),
    ("0 1.2\n1e-7 nan\n", "NaN"),
    ("0 1.2\n1e-7\n", "columns"),
    ("0\n1\n", "two columns"),
    ("time v(bit) v(clk)\n0 1.2\n", "header"),
    ("1.0 bit\n0 1.2\n", "not numeric"),
])
def test_garbled_file_fails(tmp_path, text, message):
    path = write(tmp_path, text)
    with pytest.raises(BitstreamError, match=message) as caught:
        read_bits(path, 1.2)
    print(caught.value)


def test_missing_file_fails(tmp_path):
    with pytest.raises(BitstreamError, match="no such file"):
        read_bits(tmp_path / "absent.txt", 1.2)


@pytest.mark.parametrize("value", [0.25, 0.6, 0.95, 1.45, -0.25])
def test_value_between_rails_fails(tmp_path, value):
    path = write(tmp_path, f"0 1.2\n1e-7 {value}\n2e-7 0\n")
    with pytest.raises(BitstreamError, match="row 2") as caught:
        read_bits(path, 1.2)
    print(caught.value)


def test_bad_vector_choice_fails(tmp_path):
    path = write(tmp_path, "0 1.2\n1e-7 0\n")
    with pytest.raises(BitstreamError, match="out of range"):
        read_bits(path, 1.2, 1)
    with pytest.raises(BitstreamError, match="no header"):
        read_bits(path, 1.2, "v(bit)")
    with pytest.raises(BitstreamError, match="not in header"):
        read_bits(CASES / "bit_two_vectors.txt", 1.2, "v(out)")
    with pytest.raises(BitstreamError, match="positive"):
        read_bits(path, 0.0)


# selection

def test_select_skips_and_counts():
    bits = np.arange(10)
    assert select(bits, 3, 4).tolist() == [3, 4, 5, 6]
    assert select(bits, 0, 10).tolist() == list(range(10))


@pytest.mark.parametrize("skip, count", [(3, 8), (0, 11), (-1, 4), (2, 0)])
def test_select_fails_when_short(skip, count):
    with pytest.raises(BitstreamError) as caught:
        select(np.arange(10), skip, count)
    print(caught.value)


def test_ones_fraction():
    assert ones_fraction(np.array([1, -1, 1, 1])) == pytest.approx(0.75)
    assert ones_fraction(np.array([-1, -1, 1, -1])) == pytest.approx(0.25)
    with pytest.raises(BitstreamError):
        ones_fraction(np.array([]))
