"""The encoder's reference: ideal codes, bubbles corrected and not, several hot lines, and bad words."""

import numpy as np
import pytest

from cieflax import encoding


def word(ones=(), code=0, flips=()):
    """thermometer of an ideal code with lines flipped, and further lines set to 1 (line k at column k - 1)"""
    thermometer = encoding.ideal(code).copy()
    for k in flips:
        thermometer[k - 1] ^= 1
    for k in ones:
        thermometer[k - 1] = 1
    return thermometer


def test_every_ideal_code_gives_itself():
    codes = np.arange(64)
    assert list(encoding.encode(encoding.ideal(codes))) == list(codes)


def test_ideal_thermometer_counts_its_ones_from_line_one():
    assert list(np.flatnonzero(encoding.ideal(3))) == [0, 1, 2]
    assert encoding.ideal(0).sum() == 0 and encoding.ideal(63).sum() == 63


def test_all_zeros_is_0_and_all_ones_is_63():
    assert encoding.encode(np.zeros(63, int)) == 0
    assert encoding.encode(np.ones(63, int)) == 63


def test_a_single_bubble_is_corrected_either_side():
    # a lone 0 among the ones and a lone 1 among the zeros
    assert encoding.encode(word(code=40, flips=[20])) == 40
    assert encoding.encode(word(code=31, flips=[56])) == 31
    # flips beside the transition only move it
    assert encoding.encode(word(code=40, flips=[40])) == 39
    assert encoding.encode(word(code=40, flips=[41])) == 41


def test_a_double_bubble_gives_the_or_of_two_gray_codes():
    # lines 20 and 21 low in code 30: majority leaves them low, so lines 19 and 30 are hot; gray 26 | 17
    # is 27, which is binary 18
    assert encoding.encode(word(code=30, flips=[20, 21])) == 18
    # lines 20 and 22 low: each is filled by its neighbours, but line 21 between them is out-voted, so
    # lines 20 and 30 are hot; gray 30 | 17 is 31, which is binary 21
    assert encoding.encode(word(code=30, flips=[20, 22])) == 21


def test_two_runs_of_ones_give_the_or_of_their_codes():
    # lines 1-5 and 10-12 high: hot lines 5 and 12, gray 7 | 10 = 15, binary 10
    assert encoding.encode(word(ones=range(1, 6)) | word(ones=range(10, 13))) == 10


def test_the_fixed_ends_vote_on_lines_1_and_63():
    # the fixed 1 below keeps a lone line 1 and fills a low one; the fixed 0 above drops a lone line 63
    assert encoding.encode(word(flips=[1])) == 1
    assert encoding.encode(word(code=63, flips=[1])) == 63
    assert encoding.encode(word(flips=[63])) == 0
    assert encoding.encode(word(code=63, flips=[63])) == 62
    corrected = encoding.majority(encoding.levels(word(flips=[63])))
    assert corrected.shape == (65,) and corrected[0] and not corrected[63] and not corrected[64]


def test_hot_lines_of_an_ideal_code():
    hot = encoding.hot_lines(encoding.majority(encoding.levels(encoding.ideal(np.array([0, 17, 63])))))
    assert hot.shape == (3, 64)
    assert [list(np.flatnonzero(row)) for row in hot] == [[0], [17], [63]]


def test_gray_codes_and_back():
    assert list(encoding.gray(np.arange(8))) == [0, 1, 3, 2, 6, 7, 5, 4]
    assert list(encoding.gray_to_binary(encoding.gray(np.arange(64)))) == list(range(64))
    assert encoding.gray_to_binary(np.array(0b100000)) == 0b111111


def test_words_of_any_leading_shape():
    words = encoding.ideal(np.arange(24).reshape(2, 3, 4))
    assert words.shape == (2, 3, 4, 63)
    assert encoding.encode(words).shape == (2, 3, 4)
    assert np.array_equal(encoding.encode(words), np.arange(24).reshape(2, 3, 4))
    assert np.array_equal(encoding.encode(words.astype(bool)), np.arange(24).reshape(2, 3, 4))


def test_a_word_of_62_lines_fails():
    with pytest.raises(ValueError, match="63"):
        encoding.encode(np.zeros((4, 62)))


def test_a_value_other_than_0_or_1_fails():
    thermometer = encoding.ideal(5).astype(float)
    thermometer[10] = 0.5
    with pytest.raises(ValueError, match="0 and 1"):
        encoding.encode(thermometer)
    with pytest.raises(ValueError, match="0 and 1"):
        encoding.encode(2 * encoding.ideal(5))


def test_a_code_outside_the_range_fails():
    with pytest.raises(ValueError, match="outside"):
        encoding.ideal(64)
