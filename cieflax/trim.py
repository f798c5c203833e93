"""TRIM_T and TRIM_B codes from a tester code histogram taken at the mid codes."""

import argparse
import json
import re
import shlex
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from cieflax.transitions import CODES, MID, STEPS, Fit, fit_line

LSB_V = 0.0125
LIMIT_LSB = 0.5
STIMULI = ("ramp", "sine")
HEADER = ("stimulus", "low_v", "high_v", "samples")
TRANSITIONS = np.arange(1, CODES)

# tap heights above vrefn in segments: the p string holds unit k at k + 4, the n string at 68 - k
OVERRANGE = 4
TOP_HEIGHT = CODES - 1 + OVERRANGE
P_HEIGHTS = TRANSITIONS + OVERRANGE
N_HEIGHTS = CODES + OVERRANGE - TRANSITIONS

INTEGER = re.compile(r"[+-]?[0-9]+")


class Histogram(NamedTuple):
    stimulus: str
    low_v: float
    high_v: float
    samples: int
    counts: np.ndarray


class StepTable(NamedTuple):
    top_lsb: np.ndarray
    bottom_lsb: np.ndarray


class Choice(NamedTuple):
    top: int
    bottom: int
    untrimmed: Fit
    trimmed: Fit  # predicted from the step table


class OutOfRange(ValueError):
    pass


def _lines(path):
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    lines = text.splitlines()
    if not any(line.strip() for line in lines):
        raise ValueError(f"{path}:1: empty file")
    return path, lines


def _number(word, where, name):
    try:
        value = float(word)
    except ValueError:
        raise ValueError(f"{where}: {name} {word!r} is not a number") from None
    if not np.isfinite(value):
        raise ValueError(f"{where}: {name} {word!r} is not finite")
    return value


def _whole(word, where, name):
    if INTEGER.fullmatch(word):
        return int(word)
    _number(word, where, name)
    raise ValueError(f"{where}: {name} {word!r} is not a whole number")


def _header_value(key, word, where):
    if key == "stimulus":
        if word not in STIMULI:
            raise ValueError(f"{where}: unknown stimulus {word!r} (ramp or sine)")
        return word
    if key == "samples":
        value = _whole(word, where, key)
        if value <= 0:
            raise ValueError(f"{where}: samples {value} is not positive")
        return value
    return _number(word, where, key)


def read_histogram(path):
    path, lines = _lines(path)
    header, places, counts, rows = {}, {}, [], []
    columns = None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text:
            continue

        # header lines; any other '#' line is a comment
        if text.startswith("#"):
            key, colon, word = text[1:].partition(":")
            key = key.strip()
            if colon and key in HEADER:
                if columns is not None:
                    raise ValueError(f"{where}: header line {key!r} after the data")
                if key in header:
                    raise ValueError(f"{where}: {key} given twice (first on line {places[key]})")
                header[key] = _header_value(key, word.strip(), where)
                places[key] = number
            continue

        # column line
        if columns is None:
            if [word.strip() for word in text.split(",")] != ["code", "count"]:
                raise ValueError(f"{where}: expected the column line 'code,count', found {text!r}")
            missing = [key for key in HEADER if key not in header]
            if missing:
                raise ValueError(f"{where}: header {', '.join(missing)} missing before the data")
            if not header["high_v"] > header["low_v"]:
                raise ValueError(f"{path}:{places['high_v']}: span {header['low_v']:g} .. {header['high_v']:g} V "
                                 "does not rise")
            columns = number
            continue

        # code rows
        words = [word.strip() for word in text.split(",")]
        if len(words) != 2:
            raise ValueError(f"{where}: garbled line {text!r}, expected 'code,count'")
        code = _whole(words[0], where, "code")
        if len(counts) == CODES:
            raise ValueError(f"{where}: code {code} after code {CODES - 1}")
        if code != len(counts):
            raise ValueError(f"{where}: code {code} where code {len(counts)} is due "
                             "(codes run 0 to 63 in order, once each)")
        count = _whole(words[1], where, "count")
        if count < 0:
            raise ValueError(f"{where}: count {count} is negative")
        counts.append(count)
        rows.append(number)

    last = f"{path}:{len(lines)}"
    if columns is None:
        raise ValueError(f"{last}: no column line 'code,count' and no data")
    if len(counts) < CODES:
        raise ValueError(f"{last}: truncated, the file ends before code {len(counts)}")
    samples = header["samples"]
    if sum(counts) != samples:
        raise ValueError(f"{path}:{places['samples']}: counts add up to {sum(counts)}, not samples {samples}")
    for code in (0, CODES - 1):
        if counts[code] == 0:
            # an end code with no hits leaves its transition unknown: the stimulus must overdrive both ends
            raise ValueError(f"{path}:{rows[code]}: code {code} has no hits, so the stimulus "
                             "does not pass that end of the range")
    return Histogram(header["stimulus"], header["low_v"], header["high_v"], samples, np.array(counts))


def transition_levels(histogram):
    """transition levels (LSB about mid scale, k at index k - 1) by the code density test"""
    below = np.cumsum(histogram.counts)[:-1] / histogram.samples
    low, high = histogram.low_v, histogram.high_v
    if histogram.stimulus == "ramp":
        volts = low + (high - low) * below
    elif histogram.stimulus == "sine":
        volts = (high + low) / 2 - (high - low) / 2 * np.cos(np.pi * below)
    else:
        raise ValueError(f"unknown stimulus {histogram.stimulus!r} (ramp or sine)")
    return volts / LSB_V


def read_steps(path):
    path, lines = _lines(path)
    rows, columns = [], None
    for number, line in enumerate(lines, 1):
        where = f"{path}:{number}"
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        words = [word.strip() for word in text.split(",")]
        if columns is None:
            if words != ["code", "top_lsb", "bottom_lsb"]:
                raise ValueError(f"{where}: expected the column line 'code,top_lsb,bottom_lsb', found {text!r}")
            columns = number
            continue
        if len(words) != 3:
            raise ValueError(f"{where}: garbled line {text!r}, expected 'code,top_lsb,bottom_lsb'")
        code = _whole(words[0], where, "code")
        if len(rows) == CODES:
            raise ValueError(f"{where}: code {code} after code {CODES - 1}")
        if code != len(rows):
            raise ValueError(f"{where}: code {code} where code {len(rows)} is due")
        rows.append((_number(words[1], where, "top_lsb"), _number(words[2], where, "bottom_lsb")))
        if code == MID and rows[-1] != (0, 0):
            raise ValueError(f"{where}: code {MID} is the histogram's own setting and must move nothing")
    last = f"{path}:{len(lines)}"
    if columns is None:
        raise ValueError(f"{last}: no column line 'code,top_lsb,bottom_lsb' and no data")
    if len(rows) < CODES:
        raise ValueError(f"{last}: truncated, the file ends before code {len(rows)}")
    top, bottom = np.array(rows).T
    return StepTable(top, bottom)


def moves(steps, top, bottom):
    """move of each transition (LSB) from the mid codes to TRIM_T = top, TRIM_B = bottom"""
    return (steps.top_lsb[top] * P_HEIGHTS + steps.bottom_lsb[bottom] * N_HEIGHTS) / TOP_HEIGHT


def predict(levels, steps):
    """offset and full-scale error (LSB) after every pair of codes, as arrays indexed [top, bottom]"""
    # the fit is linear in the levels, so each end's moves are fitted once and the parts added
    untrimmed = fit_line(levels)
    top = [fit_line(STEPS + moves(steps, code, MID)) for code in range(CODES)]
    bottom = [fit_line(STEPS + moves(steps, MID, code)) for code in range(CODES)]
    offset = (untrimmed.offset_lsb + np.array([fit.offset_lsb for fit in top])[:, None]
              + np.array([fit.offset_lsb for fit in bottom])[None, :])
    full_scale = (untrimmed.full_scale_lsb + np.array([fit.full_scale_lsb for fit in top])[:, None]
                  + np.array([fit.full_scale_lsb for fit in bottom])[None, :])
    return offset, full_scale


def best(offset, full_scale):
    """the pair (top, bottom) whose worse of |offset| and |full-scale error| is least

    ties (to 1e-9 LSB) go to the smaller sum of squares, then to the pair nearer the mid codes, then to
    the lower top code and the lower bottom code"""
    offset, full_scale = np.asarray(offset, dtype=float), np.asarray(full_scale, dtype=float)
    if offset.shape != (CODES, CODES) or full_scale.shape != (CODES, CODES):
        raise ValueError(f"need {CODES} x {CODES} predictions, not {offset.shape} and {full_scale.shape}")
    worst = np.round(np.maximum(np.abs(offset), np.abs(full_scale)), 9)
    squares = np.round(offset ** 2 + full_scale ** 2, 9)
    top, bottom = np.indices(offset.shape)
    distance = np.abs(top - MID) + np.abs(bottom - MID)
    keys = [key.ravel() for key in (bottom, top, distance, squares, worst)]
    top, bottom = np.unravel_index(np.lexsort(keys)[0], offset.shape)
    return int(top), int(bottom)


def choose(levels, steps):
    levels = np.asarray(levels, dtype=float)
    top, bottom = best(*predict(levels, steps))
    untrimmed = fit_line(levels)
    choice = Choice(top, bottom, untrimmed, fit_line(levels + moves(steps, top, bottom)))
    worst = max(abs(choice.trimmed.offset_lsb), abs(choice.trimmed.full_scale_lsb))
    if worst > LIMIT_LSB:
        raise OutOfRange(f"out of trim range: offset {untrimmed.offset_lsb:+.3f} LSB and full-scale error "
                         f"{untrimmed.full_scale_lsb:+.3f} LSB leave {choice.trimmed.offset_lsb:+.3f} and "
                         f"{choice.trimmed.full_scale_lsb:+.3f} LSB at the best codes {top} and {bottom}, "
                         f"against {LIMIT_LSB} LSB")
    return choice


def trim(histogram_path, steps_path):
    return choose(transition_levels(read_histogram(histogram_path)), read_steps(steps_path))


def _string(text):
    # a json string is a valid toml basic string
    return json.dumps(text, ensure_ascii=False)


def codes_toml(choice, command, run, histogram_path, steps_path):
    untrimmed, trimmed = choice.untrimmed, choice.trimmed
    return "\n".join([
        "# trim codes from a tester histogram at the mid codes: written by cieflax/trim.py, do not edit",
        f"generated_by = {_string(command)}",
        f"run = {_string(run)}",
        f"histogram = {_string(str(histogram_path))}",
        f"steps = {_string(str(steps_path))}",
        f"trim_top = {choice.top}",
        f"trim_bottom = {choice.bottom}",
        f"untrimmed_offset_lsb = {untrimmed.offset_lsb:.4f}",
        f"untrimmed_full_scale_lsb = {untrimmed.full_scale_lsb:.4f}",
        "# predicted through the step table, not measured",
        f"trimmed_offset_lsb = {trimmed.offset_lsb:.4f}",
        f"trimmed_full_scale_lsb = {trimmed.full_scale_lsb:.4f}",
        "",
    ])


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(prog="python3 -m cieflax.trim", description=__doc__)
    parser.add_argument("histogram", type=Path, help="tester code histogram (csv)")
    parser.add_argument("steps", type=Path, help="ladder trim-step table (csv)")
    parser.add_argument("--write", type=Path, metavar="TOML", help="write the codes here (trim/codes.toml)")
    parser.add_argument("--run", help="the run that took the histogram; required with --write")
    arguments = parser.parse_args(argv)
    if arguments.write and not arguments.run:
        parser.error("--write needs --run naming the run that took the histogram")

    try:
        choice = trim(arguments.histogram, arguments.steps)
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"untrimmed: offset {choice.untrimmed.offset_lsb:+.4f} LSB, full-scale error "
          f"{choice.untrimmed.full_scale_lsb:+.4f} LSB")
    print(f"codes: trim_top {choice.top}, trim_bottom {choice.bottom}")
    print(f"predicted: offset {choice.trimmed.offset_lsb:+.4f} LSB, full-scale error "
          f"{choice.trimmed.full_scale_lsb:+.4f} LSB")
    if arguments.write:
        command = shlex.join(["python3", "-m", "cieflax.trim", *argv])
        arguments.write.write_text(codes_toml(choice, command, arguments.run, arguments.histogram, arguments.steps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
