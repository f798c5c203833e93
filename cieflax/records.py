from pathlib import Path

import numpy as np


def _number(word, where):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{where}: {word!r} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{where}: {word!r} is not a finite number")
    return value


def _header(words, where):
    for word in words:
        try:
            float(word)
        except ValueError:
            continue
        raise ValueError(f"{where}: header holds the number {word!r}, not vector names "
                         "(write with set wr_vecnames)")
    if len(set(words)) != len(words):
        raise ValueError(f"{where}: repeated vector name in {words}")
    return words


def read_wrdata(path):
    """vectors of a wrdata file (wr_singlescale, wr_vecnames) as {name: array}, scale first"""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text file") from None
    if not lines or not lines[0].strip():
        raise ValueError(f"{path}:1: empty file")
    names = _header(lines[0].split(), f"{path}:1")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns, header names {len(names)}")
        rows.append([_number(word, f"{path}:{number}") for word in words])
    if not rows:
        raise ValueError(f"{path}:2: no rows after the header")
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(names)}


def sample_codes(time, bits, vddd, sample_times):
    """integer codes at sample_times (s) from bit waveforms (V, D0 first), threshold vddd/2"""
    # a bit between 20 % and 80 % of vddd at a sample time is undecided and raises
    time = np.asarray(time, dtype=float)
    sample_times = np.atleast_1d(np.asarray(sample_times, dtype=float))
    if not vddd > 0:
        raise ValueError(f"supply {vddd} V is not positive")
    if time.ndim != 1 or time.size < 2 or np.any(np.diff(time) < 0):
        raise ValueError("time must be a rising 1-d array of at least two points")
    if len(bits) == 0:
        raise ValueError("no bit waveforms")
    if np.any(sample_times < time[0]) or np.any(sample_times > time[-1]):
        raise ValueError(f"sample times outside the record {time[0]:g} .. {time[-1]:g} s")
    codes = np.zeros(sample_times.size, dtype=int)
    for weight, volts in enumerate(bits):
        volts = np.asarray(volts, dtype=float)
        if volts.shape != time.shape:
            raise ValueError(f"D{weight} has {volts.size} points, time {time.size}")
        level = np.interp(sample_times, time, volts)
        undecided = (level > 0.2 * vddd) & (level < 0.8 * vddd)
        if np.any(undecided):
            first = np.flatnonzero(undecided)[0]
            raise ValueError(f"D{weight} undecided at {sample_times[first]:g} s: "
                             f"{level[first]:.3f} V of {vddd:g} V")
        codes += (level > vddd / 2).astype(int) << weight
    return codes
