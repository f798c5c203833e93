import numpy as np
import pytest

from cieflax.settling import settled_code, settling_time

PERIOD = 5e-9
TIMES = 2e-9 + PERIOD * np.arange(40)
RELEASE = 20.3e-9  # codes at index 4 and later follow release
REFERENCE = np.full(40, 48)


def run(errors_after_release):
    # codes in power-down are far off; then the given errors, then settled
    codes = REFERENCE.copy()
    codes[:4] = 0
    errors = np.asarray(errors_after_release, dtype=int)
    codes[4:4 + errors.size] += errors
    return codes


def settle(codes):
    return settling_time(TIMES, codes, TIMES, REFERENCE, RELEASE, 1)


def test_settles_at_a_known_code():
    # first error at index 6, so the code at index 7 (37 ns) is the first settled one
    assert settle(run([-9, 4, -2])) == pytest.approx(TIMES[7] - RELEASE, abs=1e-15)
    assert settle(run([-9, 4, -2])) == pytest.approx(16.7e-9, abs=1e-15)


def test_one_code_off_is_within_tolerance():
    assert settle(run([-9, 4, 1, -1, 1])) == pytest.approx(TIMES[6] - RELEASE, abs=1e-15)


def test_settled_from_the_first_code_after_release():
    assert settle(run([])) == pytest.approx(TIMES[4] - RELEASE, abs=1e-15)


def test_late_glitch_moves_the_figure_past_it():
    assert settle(run([3, 0, 0, 0, 0, 0, 0, 2])) == pytest.approx(TIMES[12] - RELEASE, abs=1e-15)


@pytest.mark.parametrize("errors", [[0, 0, 5, 2], [0, 0, 2, 5], [0, 0, -5, 2], [0, 0, 2, -5]])
def test_unequal_errors_in_either_order(errors):
    assert settle(run(errors)) == pytest.approx(TIMES[8] - RELEASE, abs=1e-15)


@pytest.mark.parametrize("times, codes, reference_times, reference_codes, release, message", [
    (TIMES, run([])[:-1], TIMES, REFERENCE, RELEASE, "differ in length"),
    (TIMES[:-1], run([])[:-1], TIMES, REFERENCE, RELEASE, "different code times"),
    (TIMES, run([]), TIMES + 1e-12, REFERENCE, RELEASE, "different code times"),
    (TIMES[::-1], run([]), TIMES[::-1], REFERENCE, RELEASE, "do not rise"),
    (TIMES, run([]), TIMES, REFERENCE, TIMES[-1] + 1e-12, "no code at or after release"),
    (TIMES, run([0] * 35 + [2]), TIMES, REFERENCE, RELEASE, "not settled in the run"),
    (TIMES, run([]), TIMES, REFERENCE, np.nan, "not finite"),
    (TIMES, np.where(TIMES > 30e-9, np.nan, 48), TIMES, REFERENCE, RELEASE, "not finite"),
])
def test_bad_records_raise(times, codes, reference_times, reference_codes, release, message):
    with pytest.raises(ValueError, match=message):
        settling_time(times, codes, reference_times, reference_codes, release, 1)


def test_settled_code_of_a_steady_tail():
    assert settled_code([0, 3, 47, 48, 48, 48, 48]) == 48
    assert settled_code([0, 3, 47, 51, 51], last=2) == 51


@pytest.mark.parametrize("codes", [[48, 48, 48, 49], [49, 48, 48, 48], [48, 48, 47, 48]])
def test_settled_code_refuses_a_moving_tail(codes):
    with pytest.raises(ValueError, match="not steady"):
        settled_code(codes)


@pytest.mark.parametrize("codes, message", [([48, 48, 48], "at least 4"), ([48, np.nan, 48, 48], "not finite"),
                                            ([[48, 48], [48, 48]], "1-d")])
def test_settled_code_refuses_a_bad_record(codes, message):
    with pytest.raises(ValueError, match=message):
        settled_code(codes)
