import pytest

from cieflax import cost


def test_ci_stays_within_the_cycle_budget():
    budget = cost.budget()
    total = sum(sum(cycles) * count for cycles, count in budget.values())
    longest = max(max(cycles) for cycles, _ in budget.values())
    print(f"whole-converter cycles in one CI run: {total:.1f}; longest run {longest:.1f}")
    assert total <= 500
    assert longest <= 70


def test_every_locked_corner_of_the_converter_benches_runs():
    budget = cost.budget()
    assert budget["adc"][1] == 3 and budget["trim"][1] == 3 and budget["wake"][1] == 3
    assert budget["pd"][1] >= 3


def test_settings_multiply():
    row = {"at": {"temp": [85, -40], "vdd": 1.08}}
    assert cost._settings(row) == [(("temp", "85"), ("vdd", "1.08")), (("temp", "-40"), ("vdd", "1.08"))]
    assert cost._settings({}) == [()]


def test_pd_cycles_from_the_tran_line():
    assert cost.pd_cycles("* deck\n.control\ntran 100p 12n\n.endc\n") == pytest.approx(2.4)
    assert cost.pd_cycles("tran 50p 25n\n") == pytest.approx(5.0)


def test_pd_cycles_refuse_a_missing_or_garbled_tran_line():
    for deck in ("op\n", "tran 100p 12u\n", "tran 100p\n", "tran 100p 12n\ntran 100p 20n\n"):
        with pytest.raises(ValueError):
            cost.pd_cycles(deck)
