from math import gcd
from operator import index
from typing import NamedTuple

import numpy as np

BITS = 6
FULL_SCALE = 2 ** (BITS - 1)  # sine amplitude in codes at 0 dBFS: 64 codes peak to peak


class Spectrum(NamedTuple):
    sndr_db: float
    enob: float
    sfdr_db: float
    dbfs: np.ndarray  # bins 0 .. N/2; dc removed, so bin 0 is -inf


def _record(codes, signal_bin):
    codes = np.asarray(codes, dtype=float)
    n = codes.size
    if codes.ndim != 1 or n < 2 or n & (n - 1):
        raise ValueError(f"record of {n} samples: length must be a power of two")
    if not np.all(np.isfinite(codes)) or codes.min() < 0 or codes.max() > 2 ** BITS - 1:
        raise ValueError(f"codes outside 0 .. {2 ** BITS - 1}")
    try:
        signal_bin = index(signal_bin)
    except TypeError:
        raise ValueError(f"signal bin {signal_bin!r} is not an integer") from None
    if not 0 < signal_bin < n // 2:
        raise ValueError(f"signal bin {signal_bin} not in 1 .. {n // 2 - 1}")
    if gcd(signal_bin, n) != 1:
        raise ValueError(f"signal bin {signal_bin} shares a factor with {n}: not coherent")
    if np.ptp(codes) == 0:
        raise ValueError("constant record")
    return codes, signal_bin


def bin_power(codes):
    """one-sided power (codes squared) of bins 0 .. N/2, dc removed: a sine of amplitude a gives a**2/2"""
    n = len(codes)
    power = 2 * np.abs(np.fft.rfft(codes - np.mean(codes))) ** 2 / n ** 2
    power[0] = 0.0
    power[-1] /= 2  # nyquist bin has no mirror
    return power


def analyse(codes, signal_bin):
    """sndr (dB), enob (bits), sfdr (dB) and dBFS spectrum of a coherent, unwindowed record of codes"""
    codes, signal_bin = _record(codes, signal_bin)
    power = bin_power(codes)
    signal = power[signal_bin]
    others = np.delete(power[1:], signal_bin - 1)
    if others.max() == 0:
        raise ValueError("no noise or distortion at all: sndr is unbounded")
    sndr_db = 10 * np.log10(signal / others.sum())
    sfdr_db = 10 * np.log10(signal / others.max())
    with np.errstate(divide="ignore"):
        dbfs = 10 * np.log10(power / (FULL_SCALE ** 2 / 2))
    return Spectrum(sndr_db, (sndr_db - 1.76) / 6.02, sfdr_db, dbfs)


def phase_deg(codes, signal_bin):
    """phase (degrees, -180 .. 180) of the tone at the record's first sample, as in sin(2 pi k n / N + phase)"""
    codes, signal_bin = _record(codes, signal_bin)
    tone = np.fft.rfft(codes - np.mean(codes))[signal_bin]
    return float((np.degrees(np.angle(tone)) + 90 + 180) % 360 - 180)
