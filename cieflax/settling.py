import numpy as np


def _records(times, codes, reference_times, reference_codes):
    records = [np.asarray(record, dtype=float)
               for record in (times, codes, reference_times, reference_codes)]
    times, codes, reference_times, reference_codes = records
    if any(record.ndim != 1 for record in records):
        raise ValueError("records must be 1-d")
    if codes.size != times.size or reference_codes.size != reference_times.size:
        raise ValueError("codes and their times differ in length")
    if reference_times.size != times.size or np.any(reference_times != times):
        raise ValueError("the run and its reference have different code times")
    if not all(np.all(np.isfinite(record)) for record in records):
        raise ValueError("records hold a value that is not finite")
    if np.any(np.diff(times) <= 0):
        raise ValueError("code times do not rise")
    return times, codes, reference_codes


def settling_time(times, codes, reference_times, reference_codes, release, tolerance=1.0):
    """time from release to the first code from which on every code is within tolerance of the reference"""
    # times and release share one unit (s); codes valid before release are ignored
    times, codes, reference_codes = _records(times, codes, reference_times, reference_codes)
    if not np.isfinite(release):
        raise ValueError(f"release time {release} is not finite")
    if not tolerance >= 0:
        raise ValueError(f"tolerance {tolerance} is not a number at or above 0")
    after = times >= release
    if not np.any(after):
        raise ValueError(f"no code at or after release at {release:g}")
    times, error = times[after], np.abs(codes[after] - reference_codes[after])
    failed = np.flatnonzero(error > tolerance)
    if failed.size and failed[-1] == error.size - 1:
        raise ValueError(f"last code at {times[-1]:g} is still {error[-1]:g} codes off: "
                         "not settled in the run")
    settled = failed[-1] + 1 if failed.size else 0
    return times[settled] - release


def settled_code(codes, last=4):
    """the code that a run with a steady input holds over its last codes; raises unless they agree"""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or not last >= 1 or codes.size < last:
        raise ValueError(f"{codes.size} codes: need a 1-d record of at least {last}")
    if not np.all(np.isfinite(codes)):
        raise ValueError("codes hold a value that is not finite")
    tail = codes[-last:]
    if np.ptp(tail) > 0:
        raise ValueError(f"the reference is not steady over its last {last} codes: {tail.astype(int).tolist()}")
    return tail[0]
