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


def end_regions(transitions_each, steps_per_full_scale, margin_lsb=2.0, phase=0.0):
    """two vernier ramps (LSB), each over transitions_each transitions at one end, on one vernier grid"""
    # both regions lie on the grid of a single ramp, so the measured transitions keep distinct phases
    if not 1 <= transitions_each <= MID - 1:
        raise ValueError(f"{transitions_each} transitions at each end: need 1 .. {MID - 1}")
    if not margin_lsb > 0:
        raise ValueError(f"margin {margin_lsb} LSB is not positive")
    start = -MID - margin_lsb + 1 - phase
    full = vernier_ramp(start, MID + margin_lsb - 1, steps_per_full_scale)
    reach = STEPS[transitions_each - 1] + margin_lsb
    return np.concatenate([full[full <= reach], full[full >= -reach]])


def end_levels(inputs, codes, transitions_each):
    """levels (LSB) of transitions 1 .. m and 64 - m .. 63 from samples of two end regions

    A level counts only where the codes step between two neighbouring samples of the grid."""
    order = np.argsort(inputs)
    inputs, codes = _rising(np.asarray(inputs, dtype=float)[order], np.asarray(codes)[order])
    if np.any(np.diff(codes) < 0):
        first = np.flatnonzero(np.diff(codes) < 0)[0]
        raise ValueError(f"codes fall from {codes[first]} to {codes[first + 1]} at {inputs[first + 1]:g} LSB")
    grid = np.min(np.diff(inputs))
    wanted = np.concatenate([np.arange(1, transitions_each + 1), np.arange(CODES - transitions_each, CODES)])
    levels = []
    for k in wanted:
        above = np.flatnonzero(codes >= k)
        if above.size == 0 or above[0] == 0:
            raise ValueError(f"transition {k} missing: codes {codes.min()} .. {codes.max()}")
        first = above[0]
        if inputs[first] - inputs[first - 1] > 1.01 * grid:
            raise ValueError(f"transition {k} falls between {inputs[first - 1]:g} and {inputs[first]:g} LSB, "
                             "outside the ramp's regions")
        levels.append((inputs[first - 1] + inputs[first]) / 2)
    return wanted, np.array(levels)


def fit_subset(transitions, levels):
    """offset and full-scale error (LSB) of the least-squares line through a symmetric set of transitions"""
    transitions = np.asarray(transitions)
    levels = np.asarray(levels, dtype=float)
    steps = transitions - MID
    if transitions.shape != levels.shape or transitions.size < 2 or not np.all(np.isfinite(levels)):
        raise ValueError("need as many finite levels as transitions, at least two")
    if np.sum(steps) != 0 or len(set(transitions.tolist())) != transitions.size:
        raise ValueError("transitions must be distinct and symmetric about mid scale")
    slope = np.sum(steps * levels) / np.sum(steps ** 2)
    return Fit(np.mean(levels), (MID - 1) * (slope - 1), levels)


def offset_full_scale_ends(inputs, codes, transitions_each):
    """offset and full-scale error (LSB) from the two end regions of a vernier ramp"""
    return fit_subset(*end_levels(inputs, codes, transitions_each))
