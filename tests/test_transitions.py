import itertools

import numpy as np
import pytest

from cieflax.transitions import (STEPS, end_regions, fit_line, fit_subset, offset_full_scale, offset_full_scale_ends,
                                 transition_levels, vernier_ramp)


def quantize(inputs, thresholds):
    # code = number of thresholds at or below the input
    return np.searchsorted(np.sort(thresholds), inputs, side="right")


def thresholds(offset, full_scale):
    return STEPS * (1 + full_scale / 31) + offset


def test_vernier_ramp():
    ramp = vernier_ramp(-36, 36, 83)
    assert np.allclose(np.diff(ramp), 64 / 83)
    assert ramp[0] == -36 and 36 <= ramp[-1] < 36 + 64 / 83


@pytest.mark.parametrize("n", [81, 63, 82, 84, 128, -83, 83.0, "83"])
def test_vernier_ramp_rejects_bad_n(n):
    with pytest.raises(ValueError, match="N = "):
        vernier_ramp(-36, 36, n)


def test_vernier_ramp_rejects_empty_span():
    with pytest.raises(ValueError, match="does not rise"):
        vernier_ramp(36, -36, 83)


def test_levels_lie_midway_between_the_codes():
    inputs = np.arange(-32.25, 32, 0.5)  # samples 0.25 LSB either side of each ideal transition
    levels = transition_levels(inputs, quantize(inputs, thresholds(0, 0)))
    assert np.allclose(levels, STEPS, atol=1e-12)


def test_falling_ramp_reads_as_rising():
    inputs = vernier_ramp(-36, 36, 83)
    codes = quantize(inputs, thresholds(0.3, -0.3))
    assert np.array_equal(transition_levels(inputs[::-1], codes[::-1]), transition_levels(inputs, codes))


def test_skipped_code_keeps_its_transition():
    inputs = np.arange(-32.25, 32, 0.5)
    codes = quantize(inputs, thresholds(0, 0))
    codes[codes == 40] = 41
    levels = transition_levels(inputs, codes)
    assert levels[39] == levels[40] == 8


@pytest.mark.parametrize("offset, full_scale", list(itertools.product([0.3, -0.3], [0.3, -0.3])))
@pytest.mark.parametrize("phase", [0, 0.17, 0.39, 0.61, 0.83])
def test_fit_recovers_offset_and_full_scale(offset, full_scale, phase):
    inputs = vernier_ramp(-36 - phase * 64 / 83, 36, 83)
    fit = offset_full_scale(inputs, quantize(inputs, thresholds(offset, full_scale)))
    assert fit.offset_lsb == pytest.approx(offset, abs=0.02)
    assert fit.full_scale_lsb == pytest.approx(full_scale, abs=0.08)


def test_wider_span_is_positive_full_scale():
    levels = STEPS.astype(float)
    levels[-1], levels[0] = 31.5, -31.5
    fit = fit_line(levels)
    assert fit.full_scale_lsb > 0 and fit.offset_lsb == pytest.approx(0)


def test_scatter_p95():
    rng = np.random.default_rng(1241)
    for n in (83, 147):
        errors = []
        for _ in range(200):
            drawn = STEPS + 0.14 * rng.standard_normal(STEPS.size)
            inputs = vernier_ramp(-36 - rng.uniform(0, 64 / n), 36, n)
            fit = offset_full_scale(inputs, quantize(inputs, drawn))
            truth = fit_line(drawn)
            errors.append([fit.offset_lsb - truth.offset_lsb, fit.full_scale_lsb - truth.full_scale_lsb,
                           fit.offset_lsb, fit.full_scale_lsb])
        p95 = np.percentile(np.abs(errors), 95, axis=0)
        print(f"N = {n}, 0.14 LSB scatter, 200 draws, p95 error against the drawn thresholds' fit: "
              f"offset = {p95[0]:.3f} LSB, full scale = {p95[1]:.3f} LSB; "
              f"against zero: offset = {p95[2]:.3f} LSB, full scale = {p95[3]:.3f} LSB")
        assert np.all(np.isfinite(p95)) and np.all(p95 < 0.5)


@pytest.mark.parametrize("inputs, codes, message", [
    (np.arange(-20.25, 32, 0.5), None, "transition 1 missing"),
    (np.arange(-32.25, 20, 0.5), None, "transition 52 missing"),
    (np.array([0.0, 1, 3, 2, 4]), [0, 1, 2, 3, 4], "not a strictly monotonic"),
    (np.array([0.0, 1, 1, 2]), [0, 1, 2, 3], "not a strictly monotonic"),
    (np.arange(4.0), [0, 1, 64, 63], "outside 0 .. 63"),
    (np.arange(4.0), [-1, 1, 2, 63], "outside 0 .. 63"),
    (np.arange(4.0), [0, 1.5, 2, 63], "not integers"),
    (np.arange(4.0), [0, 1, 63], "equal 1-d records"),
    (np.array([0.0, np.nan, 2]), [0, 1, 63], "not finite"),
])
def test_bad_ramp_raises(inputs, codes, message):
    if codes is None:
        codes = quantize(inputs, thresholds(0, 0))
    with pytest.raises(ValueError, match=message):
        transition_levels(inputs, codes)


def test_fit_needs_63_levels():
    with pytest.raises(ValueError, match="63 finite"):
        fit_line(STEPS[:-1])


EACH = 14  # transitions at each end, as benches/trim.py measures them


def test_end_regions_share_one_vernier_grid():
    inputs = end_regions(EACH, 83)
    steps = np.diff(inputs) / (64 / 83)
    assert np.allclose(steps, np.round(steps)) and np.count_nonzero(np.round(steps) > 1) == 1
    assert inputs[0] < -33 + 1e-9 and inputs[-1] > 33 - 64 / 83
    assert np.max(inputs[inputs < 0]) >= STEPS[EACH - 1] + 2 - 64 / 83
    assert np.all(np.abs(inputs) >= STEPS[-EACH] - 2)


@pytest.mark.parametrize("offset, full_scale", list(itertools.product([0.3, -0.3], [0.3, -0.3])))
@pytest.mark.parametrize("phase", [0, 0.17, 0.39, 0.61, 0.83])
def test_end_fit_recovers_offset_and_full_scale(offset, full_scale, phase):
    inputs = end_regions(EACH, 83, phase=phase * 64 / 83)
    fit = offset_full_scale_ends(inputs, quantize(inputs, thresholds(offset, full_scale)), EACH)
    # the whole ramp holds 0.02 LSB here; 28 levels on a 0.77 LSB grid hold about 0.04
    assert fit.offset_lsb == pytest.approx(offset, abs=0.05)
    assert fit.full_scale_lsb == pytest.approx(full_scale, abs=0.08)


def test_end_fit_matches_the_whole_fit_on_a_straight_line():
    drawn = thresholds(0.21, -0.37)
    transitions = np.concatenate([np.arange(1, EACH + 1), np.arange(64 - EACH, 64)])
    fit = fit_subset(transitions, drawn[transitions - 1])
    assert fit.offset_lsb == pytest.approx(0.21) and fit.full_scale_lsb == pytest.approx(-0.37)


def test_end_fit_scatter_p95():
    rng = np.random.default_rng(1241)
    errors = []
    for _ in range(300):
        drawn = STEPS + 0.14 * rng.standard_normal(STEPS.size)
        inputs = end_regions(EACH, 83, phase=rng.uniform(0, 64 / 83))
        fit = offset_full_scale_ends(inputs, quantize(inputs, drawn), EACH)
        truth = fit_line(drawn)
        errors.append([fit.offset_lsb - truth.offset_lsb, fit.full_scale_lsb - truth.full_scale_lsb])
    p95 = np.percentile(np.abs(errors), 95, axis=0)
    print(f"{EACH} transitions at each end, N = 83, 0.14 LSB scatter, 300 draws, p95 error against the whole "
          f"fit of the drawn thresholds: offset = {p95[0]:.3f} LSB, full scale = {p95[1]:.3f} LSB")
    assert p95[0] < 0.1 and p95[1] < 0.15


def test_end_fit_sees_a_swapped_sign():
    inputs = end_regions(EACH, 83)
    up = offset_full_scale_ends(inputs, quantize(inputs, thresholds(0.4, 0.2)), EACH)
    down = offset_full_scale_ends(inputs, quantize(inputs, thresholds(-0.4, -0.2)), EACH)
    assert up.offset_lsb > 0.3 and down.offset_lsb < -0.3
    assert up.full_scale_lsb > 0.1 and down.full_scale_lsb < -0.1


@pytest.mark.parametrize("case, message", [
    ("middle", "outside the ramp's regions"),
    ("short", "transition 63 missing"),
    ("falling", "codes fall"),
])
def test_end_fit_rejects_bad_records(case, message):
    inputs = end_regions(EACH, 83)
    codes = quantize(inputs, thresholds(0, 0))
    if case == "middle":
        return_value = offset_full_scale_ends(inputs, codes, EACH)
        assert np.isfinite(return_value.offset_lsb)
        with pytest.raises(ValueError, match=message):
            offset_full_scale_ends(inputs, codes, EACH + 4)
        return
    if case == "short":
        inputs, codes = inputs[:-4], codes[:-4]
    if case == "falling":
        codes = codes.copy()
        codes[10] = codes[9] - 1 if codes[9] > 0 else 5
        codes[9] = codes[10] + 1
    with pytest.raises(ValueError, match=message):
        offset_full_scale_ends(inputs, codes, EACH)


@pytest.mark.parametrize("transitions", [[1, 2, 63], [1, 63, 63, 1], [5]])
def test_fit_subset_needs_a_symmetric_set(transitions):
    with pytest.raises(ValueError):
        fit_subset(transitions, np.zeros(len(transitions)))
