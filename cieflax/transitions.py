from math import gcd
from operator import index
from typing import NamedTuple

import numpy as np

BITS = 6
CODES = 2 ** BITS
MID = CODES // 2
STEPS = np.arange(1, CODES) - MID  # ideal transition k at k - 32 LSB, k = 1 .. 63


class Fit(NamedTuple):
    offset_lsb: float
    full_scale_lsb: float
    levels_lsb: np.ndarray  # transition k at index k - 1


def vernier_ramp(start_lsb, stop_lsb, steps_per_full_scale):
    """ramp (LSB) from start_lsb past stop_lsb in steps of 64/N LSB, N = steps_per_full_scale"""
    try:
        n = index(steps_per_full_scale)
    except TypeError:
        raise ValueError(f"N = {steps_per_full_scale!r} is not an integer") from None
    if n < 83 or gcd(n, CODES) != 1:
        raise ValueError(f"N = {n}: must be coprime to {CODES} and at least 83")
    if not (np.isfinite(start_lsb) and np.isfinite(stop_lsb) and stop_lsb > start_lsb):
        raise ValueError(f"span {start_lsb} .. {stop_lsb} LSB does not rise")
    step = CODES / n
    count = int(np.ceil((stop_lsb - start_lsb) / step)) + 1
    return start_lsb + step * np.arange(count)


def _rising(inputs, codes):
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes)
    if inputs.ndim != 1 or inputs.shape != codes.shape or inputs.size < 2:
        raise ValueError(f"{inputs.size} inputs and {codes.size} codes: need two equal 1-d records")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("input is not finite")
    if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
        raise ValueError("codes are not integers")
    if codes.min() < 0 or codes.max() > CODES - 1:
        raise ValueError(f"codes outside 0 .. {CODES - 1}: {codes.min()} .. {codes.max()}")
    step = np.diff(inputs)
    if np.all(step < 0):
        return inputs[::-1], codes[::-1].astype(int)  # a falling ramp, read backwards
    if not np.all(step > 0):
        raise ValueError("input is not a strictly monotonic ramp")
    return inputs, codes.astype(int)


def transition_levels(inputs, codes):
    """transition levels (LSB, k at index k - 1) of a monotonic ramp of inputs (LSB) and its codes"""
    # level k lies midway between the last input below code k and the first at or above it
    inputs, codes = _rising(inputs, codes)
    levels = np.empty(CODES - 1)
    for k in range(1, CODES):
        below = np.flatnonzero(codes < k)
        above = np.flatnonzero(codes >= k)
        if below.size == 0 or above.size == 0:
            raise ValueError(f"transition {k} missing: codes {codes.min()} .. {codes.max()} "
                             f"over {inputs[0]:g} .. {inputs[-1]:g} LSB")
        levels[k - 1] = (inputs[below[-1]] + inputs[above[0]]) / 2
    return levels


def fit_line(levels):
    """offset o and full-scale error 31 g (LSB) of the least-squares line T_k = (1 + g)(k - 32) + o"""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != STEPS.shape or not np.all(np.isfinite(levels)):
        raise ValueError(f"need {STEPS.size} finite transition levels")
    slope = np.sum(STEPS * levels) / np.sum(STEPS ** 2)  # ideal positions have zero mean
    offset = np.mean(levels)
    return Fit(offset, (MID - 1) * (slope - 1), levels)


def offset_full_scale(inputs, codes):
    """offset and full-scale error (LSB) from a ramp's inputs (LSB, 0 at mid scale) and codes"""
    return fit_line(transition_levels(inputs, codes))
