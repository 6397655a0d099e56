import math

import pytest

from measure.rejection import (agreement_pct, best_code, calibration_search, closest_null, leak_pct, near_codes, next_code, null_code,
                               rejection_pct, search_code, slope_per_pc, step_null, trim_code)
from measure.waves import MeasureError


def difference(code, null=9.7, step=0.72e-3):
    return step * (code - null)


def test_perfect_rejection():
    assert rejection_pct(0.7, 0.7, 1.0, 0.07) == pytest.approx(100.0)


def test_baseline_fully_present_is_zero():
    assert rejection_pct(0.70, 0.77, 1.0, 0.07) == pytest.approx(0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_residue_of_either_sign(sign):
    assert rejection_pct(0.70, 0.70 + sign * 0.0035, 1.0, 0.07) == pytest.approx(95.0)


def test_smaller_baseline_counts_double():
    half = 100 - rejection_pct(0.70, 0.7035, 0.5, 0.07)
    assert half == pytest.approx(2 * (100 - rejection_pct(0.70, 0.7035, 1.0, 0.07)))


def test_slope_from_two_events():
    assert slope_per_pc(0.70, 0.77) == pytest.approx(0.07)


@pytest.mark.parametrize("args", [(0.77, 0.70), (0.70, 0.70)])
def test_falling_or_flat_slope_fails(args):
    with pytest.raises(MeasureError):
        slope_per_pc(*args)


def test_no_baseline_fails():
    with pytest.raises(MeasureError):
        rejection_pct(0.70, 0.70, 0.0, 0.07)


@pytest.mark.parametrize("sign", [1, -1])
def test_leak_keeps_its_sign(sign):
    assert leak_pct(sign * 0.0014, 1.0, 0.07) == pytest.approx(sign * 2.0)


# secant null
def test_null_of_a_rising_line():
    assert null_code(8, difference(8), 10, difference(10)) == pytest.approx(9.7)


def test_null_of_a_falling_line():
    assert null_code(8, difference(8, step=-0.72e-3), 12, difference(12, step=-0.72e-3)) == pytest.approx(9.7)


def test_null_in_either_order():
    assert null_code(12, difference(12), 8, difference(8)) == pytest.approx(9.7)


def test_null_by_extrapolation():
    assert null_code(8, difference(8, null=2.4), 6, difference(6, null=2.4)) == pytest.approx(2.4)


def test_null_outside_the_range_is_kept():
    assert null_code(8, difference(8, null=-3.0), 4, difference(4, null=-3.0)) == pytest.approx(-3.0)


def test_equal_differences_have_no_null():
    with pytest.raises(MeasureError):
        null_code(8, 1e-3, 12, 1e-3)


def test_one_code_twice_fails():
    with pytest.raises(MeasureError):
        null_code(8, 1e-3, 8, 2e-3)


@pytest.mark.parametrize("args", [
    (8, None, 12, 1e-3),
    (8, "1e-3 V", 12, 1e-3),
    (8, math.nan, 12, 1e-3),
    (8, 1e-3, 12, math.inf),
    (8.5, 1e-3, 12, 2e-3),
    ("8", 1e-3, 12, 2e-3),
    (8, 1e-3, 16, 2e-3),
    (-1, 1e-3, 12, 2e-3),
])
def test_garbled_points_fail(args):
    with pytest.raises(MeasureError):
        null_code(*args)


# code choice
@pytest.mark.parametrize("null, code", [(9.7, 10), (9.4, 9), (2.51, 3), (0.2, 0), (14.6, 15)])
def test_nearest_code(null, code):
    assert trim_code(null) == code


@pytest.mark.parametrize("null, code", [(-3.0, 0), (-0.6, 0), (15.6, 15), (22.0, 15)])
def test_code_is_clipped(null, code):
    assert trim_code(null) == code


@pytest.mark.parametrize("null", [None, "ten", math.nan])
def test_garbled_null_fails(null):
    with pytest.raises(MeasureError):
        trim_code(null)


def test_second_code_from_the_step():
    assert next_code(8, difference(8), 0.72e-3) == 10


def test_second_code_follows_the_sign():
    assert next_code(8, difference(8, null=5.2), 0.72e-3) == 5
    assert next_code(8, difference(8, null=5.2, step=-0.72e-3), -0.72e-3) == 5


def test_second_code_is_never_the_first():
    assert next_code(8, difference(8, null=8.3), 0.72e-3) == 9
    assert next_code(8, difference(8, null=7.9), 0.72e-3) == 7


def test_second_code_stays_in_range():
    assert next_code(15, difference(15, null=15.2), 0.72e-3) == 14
    assert next_code(2, difference(2, null=-6.0), 0.72e-3) == 0


@pytest.mark.parametrize("args", [(8, 1e-3, 0.0), (8, None, 1e-3), (8, 1e-3, "step"), (16, 1e-3, 1e-3)])
def test_second_code_garbled_fails(args):
    with pytest.raises(MeasureError):
        next_code(*args)


def test_best_code_in_either_order():
    assert best_code({8: -1.4e-3, 10: 0.2e-3, 9: -0.5e-3}) == 10
    assert best_code({9: -0.5e-3, 10: 0.2e-3, 8: -1.4e-3}) == 10


def test_best_code_by_magnitude():
    assert best_code({3: -0.1e-3, 4: 0.6e-3}) == 3
    assert best_code({4: 0.6e-3, 3: -0.1e-3}) == 3


@pytest.mark.parametrize("differences", [{}, {8: None}, {8: math.nan}, {16: 1e-3}])
def test_best_code_garbled_fails(differences):
    with pytest.raises(MeasureError):
        best_code(differences)


def test_step_null_moves_against_the_difference():
    assert step_null(8, 2.0, 1.0) == pytest.approx(6.0)
    assert step_null(8, -2.0, 1.0) == pytest.approx(10.0)
    assert step_null(8, 2.0, -0.5) == pytest.approx(12.0)


@pytest.mark.parametrize("args", [(8, 1.0, 0.0), (16, 1.0, 1.0), (8, "x", 1.0), (8, 1.0, float("nan"))])
def test_step_null_garbled_fails(args):
    with pytest.raises(MeasureError):
        step_null(*args)


def test_agreement_of_model_and_transistors():
    assert agreement_pct(0.72, 0.70) == pytest.approx(2.857142857)
    assert agreement_pct(0.68, 0.70) == pytest.approx(2.857142857)
    assert agreement_pct(0.70, 0.72) == pytest.approx(2.777777778)


@pytest.mark.parametrize("args", [(0.7, 0.0), (0.7, -0.7), (None, 0.7), (0.7, "garbled")])
def test_agreement_garbled_fails(args):
    with pytest.raises(MeasureError):
        agreement_pct(*args)


# null through the two smallest terms
def test_null_through_the_two_smallest_terms():
    terms = {code: difference(code, null=7.3) for code in (5, 7, 8, 11)}
    assert closest_null(terms) == pytest.approx(7.3)


def test_closest_null_in_either_order():
    terms = {6: -1.9, 9: 3.6, 7: -0.8, 8: 1.2}
    assert closest_null(terms) == pytest.approx(7.4)
    assert closest_null(dict(reversed(list(terms.items())))) == pytest.approx(7.4)


def test_far_codes_do_not_pull_the_null():
    # the line through codes 7 and 8 crosses at 7.4; codes 0 and 15 lie off it
    terms = {0: -50.0, 7: -0.8, 8: 1.2, 15: 90.0}
    assert closest_null(terms) == pytest.approx(7.4)


@pytest.mark.parametrize("terms", [{}, {8: 0.5}, {7: -0.8, 8: math.nan}, {7: -0.8, 8: "0.5 mV"}, {7: -0.8, 16: 1.2},
                                   {7: 0.5, 8: 0.5}])
def test_closest_null_garbled_fails(terms):
    with pytest.raises(MeasureError):
        closest_null(terms)


@pytest.mark.parametrize("code, codes", [(6, [5, 6, 7]), (0, [0, 1, 2]), (15, [13, 14, 15]), (1, [0, 1, 2])])
def test_codes_around_a_code_stay_in_range(code, codes):
    assert near_codes(code) == codes


@pytest.mark.parametrize("code", [-1, 16, 6.0, "6"])
def test_codes_around_an_impossible_code_fail(code):
    with pytest.raises(MeasureError):
        near_codes(code)


def test_search_code_reads_a_clean_search():
    assert search_code("search starts\ncode = 9\nfailures = 0\n") == 9


def test_search_code_tells_codes_apart():
    assert search_code("code = 3\nfailures = 0\n") == 3
    assert search_code("code = 12\nfailures = 0\n") != 3


@pytest.mark.parametrize("output", [
    "failed: 0 held and 4 compared flat-tops, not 4 and 4 at 674550000\ncode = 0\nfailures = 1\n",
    "code = 0\nfailures = 2\n",
])
def test_search_code_fails_a_search_whose_checks_failed(output):
    with pytest.raises(MeasureError):
        search_code(output)


@pytest.mark.parametrize("output", [
    "", "code = 9\n", "failures = 0\n", "code = nine\nfailures = 0\n", "code = 16\nfailures = 0\n",
    "code = 9\ncode = 10\nfailures = 0\n", "code = 9\nfailures = 0\nfailures = 0\n",
])
def test_search_code_fails_a_missing_or_garbled_output(output):
    with pytest.raises(MeasureError):
        search_code(output)


# start-up search on calibration differences
def searched(null, step=0.7e-3, visited=None):
    def difference_at(code):
        if visited is not None:
            visited.append(code)
        return step * (code - null)
    return calibration_search(difference_at)


@pytest.mark.parametrize("null, code", [(4.4, 4), (9.6, 9), (0.3, 0), (15.9, 15), (-2.0, 0), (21.0, 15)])
def test_search_ends_below_the_null(null, code):
    assert searched(null) == code


def test_search_visits_each_bit_from_the_top():
    visited = []
    searched(4.4, visited=visited)
    assert visited == [8, 4, 6, 5]


def test_search_on_a_falling_difference_goes_to_the_top():
    # a sense error that the search cannot notice: every trial looks low
    assert searched(4.4, step=-0.7e-3) == 15


def test_search_stops_on_a_garbled_difference():
    with pytest.raises(MeasureError):
        calibration_search(lambda code: math.nan)
