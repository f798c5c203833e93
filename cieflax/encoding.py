"""The encoder's function (rtl/encoder.sv): comparator decisions T1..T63 to a 6-bit offset-binary code.

Bit k of the thermometer level is T<k>, with level 0 fixed at 1 below and level 64 fixed at 0 above.
Each of the levels 1..63 takes the majority of itself and its two neighbours; code k is hot where the
corrected level k is 1 and level k + 1 is 0; the Gray codes of all hot lines are ORed together, and the
result is turned from Gray to binary. An ideal thermometer has one hot line, its count of ones; a word
with several transitions left after correction gives the OR of their Gray codes, as the gates do.
"""

import numpy as np

BITS = 6
CODES = 2 ** BITS
LINES = CODES - 1


def levels(thermometer):
    """(..., 65) levels 0..64: the fixed 1 below, T1..T63, the fixed 0 above"""
    thermometer = np.asarray(thermometer)
    if thermometer.ndim < 1 or thermometer.shape[-1] != LINES:
        raise ValueError(f"thermometer of shape {thermometer.shape}: need (..., {LINES}), column k - 1 = T<k>")
    if thermometer.dtype != bool:
        if not np.issubdtype(thermometer.dtype, np.integer) and not np.issubdtype(thermometer.dtype, np.floating):
            raise ValueError(f"thermometer of dtype {thermometer.dtype}: need 0/1 values")
        if np.any((thermometer != 0) & (thermometer != 1)):
            raise ValueError("thermometer holds values other than 0 and 1")
        thermometer = thermometer != 0
    shape = thermometer.shape[:-1]
    return np.concatenate([np.ones(shape + (1,), bool), thermometer, np.zeros(shape + (1,), bool)], axis=-1)


def majority(level):
    """(..., 65) corrected levels: each of 1..63 the majority of itself and its neighbours, ends fixed"""
    below, this, above = level[..., :-2], level[..., 1:-1], level[..., 2:]
    inner = (below & this) | (below & above) | (this & above)
    shape = level.shape[:-1]
    return np.concatenate([np.ones(shape + (1,), bool), inner, np.zeros(shape + (1,), bool)], axis=-1)


def hot_lines(corrected):
    """(..., 64) one-hot lines: code k is hot where corrected level k is 1 and level k + 1 is 0"""
    return corrected[..., :-1] & ~corrected[..., 1:]


def gray(code):
    """Gray code of a binary code"""
    code = np.asarray(code)
    return code ^ (code >> 1)


def gray_to_binary(word):
    """binary code of a Gray word: bit i is the parity of Gray bits i and above"""
    binary = np.asarray(word).copy()
    shift = 1
    while shift < BITS:
        binary ^= binary >> shift
        shift *= 2
    return binary


GRAY_ROM = gray(np.arange(CODES)).astype(np.uint8)


def rom(hot):
    """(...,) Gray word: the OR of the Gray codes of every hot line"""
    return np.bitwise_or.reduce(np.where(hot, GRAY_ROM, np.uint8(0)), axis=-1)


def encode(thermometer):
    """(...,) output codes 0..63 of thermometer words (..., 63), column k - 1 = T<k>"""
    return gray_to_binary(rom(hot_lines(majority(levels(thermometer))))).astype(np.int64)


def ideal(code):
    """(..., 63) thermometer of an ideal code: T<k> = 1 for k <= code"""
    code = np.asarray(code)
    if np.any((code < 0) | (code > LINES)):
        raise ValueError(f"codes outside 0..{LINES}")
    return (np.arange(1, CODES) <= code[..., None]).astype(np.uint8)
