"""The encoder replayed on latch lines: known words through the RTL, undecided lines, and bad records."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from cieflax import replay

ROOT = Path(__file__).resolve().parent.parent
VDDD = 1.2
PERIOD = 5e-9
RESET = 1.05e-9


@pytest.fixture(scope="module")
def vvp(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed: the replay cannot be built")
    out = tmp_path_factory.mktemp("vvp") / "replay.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "encoder_replay", "-o", str(out),
                    str(ROOT / "benches/encoder_replay.sv"), str(ROOT / "rtl/encoder.sv")], check=True)
    return out


def record_of(words, clock_rise=1.5e-9, step=10e-12):
    """latch lines holding thermometer word n (a list of 63 levels in V, line 1 first) through period n,
    and a clock that rises clock_rise into each period; the lines change at the period's start"""
    time = np.arange(0, PERIOD * len(words), step)
    period = np.minimum((time // PERIOD).astype(int), len(words) - 1)
    record = {"time": time}
    for k in range(1, 64):
        record[f"t{k}"] = np.array([words[n][k - 1] for n in period])
    phase = time - PERIOD * period
    record["clkd"] = VDDD * np.clip((phase - clock_rise) / 100e-12 + 0.5, 0, 1) * (phase < clock_rise + 2e-9)
    return record


def thermometer(code, flips=(), undecided=()):
    levels = [VDDD if k <= code else 0.0 for k in range(1, 64)]
    for k in flips:
        levels[k - 1] = VDDD - levels[k - 1]
    for k in undecided:
        levels[k - 1] = VDDD / 2
    return levels


def sample_times(count, at=2.5e-9):
    return np.arange(count) * PERIOD + at


def test_codes_come_one_encoder_edge_late(vvp, tmp_path):
    codes = [17, 63, 0, 40, 1, 62, 32, 5]
    record = record_of([thermometer(code) for code in codes])
    got = replay.output_codes(record, sample_times(len(codes)), VDDD, tmp_path, RESET, vvp)
    # a word taken at edge n is encoded and driven out at edge n + 1, read mid-period after it; before
    # that the output holds its reset word
    assert list(got[1:]) == codes[:-1]
    assert got[0] == 0


def test_a_single_bubble_is_corrected_either_way(vvp, tmp_path):
    words = [thermometer(40, flips=[20]), thermometer(31, flips=[56]), thermometer(9), thermometer(9)]
    got = replay.output_codes(record_of(words), sample_times(4), VDDD, tmp_path, RESET, vvp)
    assert list(got[1:3]) == [40, 31]


def test_an_undecided_line_at_the_transition_fails(vvp, tmp_path):
    words = [thermometer(12, undecided=[13]), thermometer(3), thermometer(3), thermometer(3)]
    with pytest.raises(ValueError, match="undecided"):
        replay.output_codes(record_of(words), sample_times(4), VDDD, tmp_path, RESET, vvp)


def test_an_undecided_line_inside_the_ones_is_masked(vvp, tmp_path):
    words = [thermometer(30, undecided=[10]), thermometer(3), thermometer(3), thermometer(3)]
    got = replay.output_codes(record_of(words), sample_times(4), VDDD, tmp_path, RESET, vvp)
    assert got[1] == 30


def test_the_clock_rises_at_seventy_percent(vvp, tmp_path):
    record = record_of([thermometer(7)] * 3)
    edges = replay.rising_crossings(record["time"], record["clkd"], replay.HIGH * VDDD)
    # the clock ramps from 0 at 1.45 ns to VDDD at 1.55 ns, so 70 % comes at 1.52 ns
    assert edges[0] == pytest.approx(1.52e-9, abs=1e-12)
    assert len(edges) == 3


def test_a_sample_on_a_moving_output_fails(vvp, tmp_path):
    record = record_of([thermometer(7)] * 4)
    with pytest.raises(ValueError, match="still moving"):
        replay.output_codes(record, sample_times(4, at=1.55e-9), VDDD, tmp_path, RESET, vvp)


def test_a_missing_latch_line_fails(vvp, tmp_path):
    record = record_of([thermometer(7)] * 3)
    del record["t33"]
    with pytest.raises(ValueError, match="t33"):
        replay.output_codes(record, sample_times(3), VDDD, tmp_path, RESET, vvp)


def test_a_missing_clock_fails(vvp, tmp_path):
    record = record_of([thermometer(7)] * 3)
    del record["clkd"]
    with pytest.raises(ValueError, match="clkd"):
        replay.output_codes(record, sample_times(3), VDDD, tmp_path, RESET, vvp)


def test_a_clock_that_never_rises_fails(vvp, tmp_path):
    record = record_of([thermometer(7)] * 3)
    record["clkd"] = record["clkd"] * 0.6
    with pytest.raises(ValueError, match="no encoder clock edge"):
        replay.output_codes(record, sample_times(3), VDDD, tmp_path, RESET, vvp)


def test_a_missing_simulator_build_fails(tmp_path):
    record = record_of([thermometer(7)] * 3)
    with pytest.raises(ValueError, match="missing"):
        replay.output_codes(record, sample_times(3), VDDD, tmp_path, RESET, tmp_path / "none.vvp")


def test_a_short_word_file_fails(vvp, tmp_path):
    (tmp_path / "encoder_words.txt").write_text("0" * 63 + "\n")
    done = subprocess.run(["vvp", "-n", str(vvp), "+vectors=encoder_words.txt", "+edges=3"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode != 0 or "d " not in done.stdout
