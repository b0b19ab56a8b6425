# ==============================================================================
# test_parameters.py    Model parameters from block runs
# ==============================================================================
import math

import pytest

from parameters import ParameterError, comparator_thresholds, flash_skews, threshold_table


def test_table_through_two_codes():
    table = threshold_table(3, {16: 2.0, 24: -22.0})
    assert len(table) == 32
    assert table[16] == pytest.approx(0.002)
    assert table[24] == pytest.approx(-0.022)
    # carried on at -3 mV a code
    assert table[0] == pytest.approx(0.050)
    assert table[31] == pytest.approx(-0.043)


def test_table_adds_the_target():
    table = threshold_table(0, {16: 1.0, 24: 25.0})
    assert table[16] == pytest.approx(-0.899)
    assert table[20] == pytest.approx(-0.887)


def test_table_order_of_codes_does_not_matter():
    assert threshold_table(5, {24: 10.0, 8: -14.0, 16: 0.0}) == threshold_table(5, {8: -14.0, 16: 0.0, 24: 10.0})


def test_table_three_codes_bend_at_the_middle():
    table = threshold_table(7, {8: -16.0, 16: 0.0, 24: 32.0})
    assert table[12] == pytest.approx(-0.008)
    assert table[20] == pytest.approx(0.016)
    assert table[0] == pytest.approx(-0.032)


@pytest.mark.parametrize("errors", [{16: 1.0}, {}, {16: 1.0, 40: 2.0}, {16: 1.0, 24: math.nan}])
def test_table_refuses_what_it_cannot_form(errors):
    with pytest.raises(ParameterError):
        threshold_table(2, errors)


def test_skews_from_held_differences():
    figures = {f"difference_{k}_mv": 0.15 * k for k in range(1, 8)}
    skews = flash_skews(figures)
    assert skews[1] == pytest.approx(1e-12)
    assert skews[7] == pytest.approx(7e-12)


def test_skews_missing_comparator_fails():
    figures = {f"difference_{k}_mv": 1.0 for k in range(1, 7)}
    with pytest.raises(ParameterError):
        flash_skews(figures)


def test_thresholds_through_searched_codes():
    errors = {index: {16: 1.0, 24: -23.0} for index in range(8)}
    values = comparator_thresholds(errors)
    assert len(values) == 8 * 32
    assert values["threshold_3_16"] == pytest.approx(0.001)
    assert values["threshold_3_24"] == pytest.approx(-0.023)


def test_thresholds_of_one_code_hold_at_every_code():
    errors = {index: {16: 2.0 if index == 5 else -1.0} for index in range(8)}
    values = comparator_thresholds(errors, only_code=16)
    assert values["threshold_5_0"] == values["threshold_5_31"] == pytest.approx(0.602)
    assert values["threshold_0_7"] == pytest.approx(-0.901)


@pytest.mark.parametrize("errors", [{16: 1.0, 24: 0.0}, {24: 1.0}, {16: math.nan}, {}])
def test_thresholds_of_one_code_refuse_other_searches(errors):
    table = {index: {16: 0.0} for index in range(8)}
    table[6] = errors
    with pytest.raises(ParameterError):
        comparator_thresholds(table, only_code=16)
