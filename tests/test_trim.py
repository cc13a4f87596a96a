"""Trim choice from model readings: best code within the step budget, ties, worst code and bad input."""

import math

import pytest

from ruflex import trim
from ruflex.common import MeasureError
from ruflex.twotone import Spectrum


def readings(iip3, step_errors=None):
    step_errors = step_errors or [0.0] * 8
    return {code: trim.Reading(value, error) for code, (value, error) in enumerate(zip(iip3, step_errors))}


def spectrum(pin=-20.0, fundamentals=(-32.0, -32.5), im3=(-140.0, -141.0), floor=-190.0):
    return Spectrum(name="trim_att12", pin_dbm=pin, f1=1e9, f2=1.0032e9, fundamentals=fundamentals,
                    im3=im3, im5=(-200.0, -200.0), floor=floor)


# Known best code

def test_highest_iip3_wins():
    values = [34.0, 35.0, 36.0, 37.0, 38.0, 41.5, 40.0, 39.0]
    assert trim.choose(readings(values)) == 5


@pytest.mark.parametrize("values, best", [([30, 32, 34, 36, 38, 40, 42, 45], 7),
                                          ([45, 42, 40, 38, 36, 34, 32, 30], 0)])
def test_best_at_either_end(values, best):
    assert trim.choose(readings(values)) == best


def test_step_budget_excludes_a_code():
    values = [34.0, 35.0, 36.0, 37.0, 38.0, 39.0, 41.0, 45.0]
    errors = [0.0, 0.0, 0.0, 0.0, 0.05, 0.1, 0.14, 0.30]
    assert trim.choose(readings(values, errors)) == 6


def test_step_budget_is_against_the_nominal_code():
    values = [34.0, 35.0, 36.0, 37.0, 38.0, 39.0, 40.0, 45.0]
    errors = [0.5, 0.5, 0.5, 0.5, 0.6, 0.6, 0.6, 0.69]
    assert trim.choose(readings(values, errors)) == 7


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_step_budget_holds_for_either_sign(sign):
    values = [45.0, 30.0, 32.0, 34.0, 36.0, 38.0, 40.0, 42.0]
    assert trim.choose(readings(values, [sign * 0.2] + [0.0] * 7)) == 7
    assert trim.choose(readings(values, [sign * 0.05] + [0.0] * 7)) == 0


# Ties, in both orders

@pytest.mark.parametrize("values, best", [([30, 31, 32, 33, 34, 40.0, 40.5, 30], 5),
                                          ([30, 31, 32, 33, 34, 40.5, 40.0, 30], 5),
                                          ([30, 31, 40.0, 40.5, 34, 35, 36, 37], 3),
                                          ([30, 31, 40.5, 40.0, 34, 35, 36, 37], 3)])
def test_tie_goes_to_the_code_nearer_nominal(values, best):
    assert trim.choose(readings(values)) == best


@pytest.mark.parametrize("values", [[30, 31, 32, 40.0, 34, 40.0, 36, 37], [30, 31, 32, 40.0, 34, 40.5, 36, 37]])
def test_tie_at_equal_distance_goes_to_the_lower_code(values):
    assert trim.choose(readings(values)) == 3


def test_outside_the_tie_the_higher_wins():
    assert trim.choose(readings([30, 31, 32, 33, 34, 40.0, 41.2, 30])) == 6
    assert trim.choose(readings([30, 31, 32, 33, 34, 41.2, 40.0, 30])) == 5


@pytest.mark.parametrize("values, worst", [([35, 34, 36, 37, 38, 39, 40, 41], 1),
                                           ([34, 35, 36, 37, 38, 39, 40, 41], 0),
                                           ([41, 40, 39, 38, 37, 36, 35, 34], 7),
                                           ([41, 40, 39, 38, 37, 36, 34, 35], 6)])
def test_worst_code(values, worst):
    assert trim.worst_code(dict(enumerate(values))) == worst


def test_worst_code_tie_takes_the_lower():
    assert trim.worst_code(dict(enumerate([40, 34, 36, 34, 38, 39, 40, 41]))) == 1


def test_each_branch_is_chosen_on_its_own():
    chosen = trim.choose_all({6: readings([2, 4, 6, 8, 10, 12, 14, 16]), 12: readings([16, 14, 12, 10, 8, 6, 4, 2]),
                              18: readings([1, 1, 9, 1, 1, 1, 1, 1]), 24: readings([1, 1, 1, 1, 1, 1, 9, 1])})
    assert chosen == {6: 7, 12: 0, 18: 2, 24: 6}


# Tester reading and loss

def test_tester_iip3_is_the_third_order_formula():
    # weaker fundamental -32.5, stronger IM3 -140: IIP3 = -20 + 107.5 / 2
    assert trim.tester_iip3(spectrum()) == pytest.approx(33.75)


def test_tester_iip3_uses_the_weaker_fundamental_and_the_stronger_im3():
    swapped = spectrum(fundamentals=(-32.5, -32.0), im3=(-141.0, -140.0))
    assert trim.tester_iip3(swapped) == pytest.approx(33.75)


def test_tester_reads_im3_in_the_floor_as_a_bound():
    # IM3 under floor + 10 dB counts as -180 dBm, however far under it lies
    bound = -20.0 + (-32.5 + 180.0) / 2
    assert trim.tester_iip3(spectrum(im3=(-183.0, -185.0))) == pytest.approx(bound)
    assert trim.tester_iip3(spectrum(im3=(-200.0, -185.0))) == pytest.approx(bound)
    assert trim.tester_iip3(spectrum(im3=(-170.0, -200.0))) == pytest.approx(-20.0 + (-32.5 + 170.0) / 2)


def test_loss_of_a_matched_pad():
    # a matched 12 dB pad puts a quarter of the source's half at the output
    assert trim.loss_db(0.5 * 10 ** (-12 / 20)) == pytest.approx(12.0)
    assert trim.loss_db(-0.5j * 10 ** (-6 / 20)) == pytest.approx(6.0)


@pytest.mark.parametrize("value", [0.0, complex(math.nan, 0.0)])
def test_loss_of_nothing_fails(value):
    with pytest.raises(MeasureError):
        trim.loss_db(value)


# Missing or garbled input

def test_missing_code_fails():
    values = readings([30] * 8)
    del values[3]
    with pytest.raises(MeasureError, match=r"\[3\]"):
        trim.choose(values)


def test_extra_code_fails():
    values = readings([30] * 8)
    values[8] = trim.Reading(50.0, 0.0)
    with pytest.raises(MeasureError):
        trim.choose(values)


def test_missing_branch_fails():
    with pytest.raises(MeasureError):
        trim.choose_all({6: readings([30] * 8), 12: readings([30] * 8), 18: readings([30] * 8)})


def test_codes_file_reads_back(tmp_path):
    from ruflex.trimcodes import read_codes
    path = tmp_path / "codes.toml"
    path.write_text(trim.codes_text({6: 3, 12: 7, 18: 0, 24: 5}))
    assert read_codes(path) == {6: 3, 12: 7, 18: 0, 24: 5}
    assert "Generated by ruflex/trim.py" in path.read_text()
