from pathlib import Path

import numpy as np
import pytest

from cieflax.records import read_wrdata, sample_codes

CASES = Path(__file__).parent / "cases"


def test_reads_ngspice_wrdata():
    # ngspice wrdata of a 1 kohm, 1 pF rc driven by a 0 to 1.2 V pulse at 1 ns
    record = read_wrdata(CASES / "wrdata_rc.txt")
    assert list(record) == ["time", "v(a)", "v(b)", "i(v1)"]
    assert record["time"][0] == 0 and record["time"][-1] == pytest.approx(2e-9)
    assert record["v(a)"][-1] == pytest.approx(1.2)
    assert np.allclose(record["i(v1)"], (record["v(b)"] - record["v(a)"]) / 1e3, atol=1e-9)


@pytest.mark.parametrize("text, message", [
    ("", ":1: empty file"),
    ("time v(a)\n", ":2: no rows"),
    ("time v(a)\n0 1\n1e-9\n", ":3: 1 columns"),
    ("time v(a)\n0 1\n1e-9 1 2\n", ":3: 3 columns"),
    ("time v(a)\n0 1\n1e-9 1.2x\n", ":3: '1.2x' is not a number"),
    ("time v(a)\n0 nan\n", ":2: 'nan' is not a finite number"),
    ("0 1\n1e-9 1\n", ":1: header holds the number"),
    ("time v(a) v(a)\n0 1 2\n", ":1: repeated vector name"),
])
def test_garbled_file_raises_with_file_and_line(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="bad.txt" + message.replace("(", r"\(").replace(")", r"\)")):
        read_wrdata(path)


def test_binary_file_raises(tmp_path):
    path = tmp_path / "binary.raw"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(ValueError, match="binary.raw: not a text file"):
        read_wrdata(path)


def test_missing_file_raises(tmp_path):
    with pytest.raises(ValueError, match="absent.txt: no such file"):
        read_wrdata(tmp_path / "absent.txt")


def bit_waves(codes, vddd=1.2, period=5e-9, edge=50e-12):
    # each code held from edge after its period start to the period end
    codes = np.repeat(codes, 2)
    time = np.arange(codes.size) // 2 * period + np.tile([edge, period], codes.size // 2)
    return time, [vddd * ((codes >> weight) & 1) for weight in range(6)]


def test_samples_codes_lsb_first():
    codes = [1, 32, 45, 0, 63, 18]
    time, bits = bit_waves(codes)
    sampled = sample_codes(time, bits, 1.2, np.arange(len(codes)) * 5e-9 + 2.5e-9)
    assert list(sampled) == codes


def test_undecided_bit_raises():
    time, bits = bit_waves([0, 63])
    with pytest.raises(ValueError, match="D0 undecided"):
        sample_codes(time, bits, 1.2, [5e-9 + 25e-12])


def test_sample_outside_record_raises():
    time, bits = bit_waves([0, 63])
    with pytest.raises(ValueError, match="outside the record"):
        sample_codes(time, bits, 1.2, [11e-9])


def test_bit_of_wrong_length_raises():
    time, bits = bit_waves([0, 63])
    bits[3] = bits[3][:-1]
    with pytest.raises(ValueError, match="D3 has"):
        sample_codes(time, bits, 1.2, [2.5e-9])
