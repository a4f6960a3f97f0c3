import math

import pytest

from ibawave.worst import worst


def reversed_order(values):
    return dict(reversed(list(values.items())))


@pytest.mark.parametrize("values", [
    {"tt": 14.2, "ss": 12.9, "ff": 15.8},
    {"ss": 12.9, "ff": 15.8},
])
def test_lower_limit_picks_minimum_in_both_orders(values):
    assert worst(values, "min") == ("ss", 12.9)
    assert worst(reversed_order(values), "min") == ("ss", 12.9)


@pytest.mark.parametrize("values", [
    {"tt": 3.9, "ss": 4.1, "ff": 4.6},
    {"ss": 4.1, "ff": 4.6},
])
def test_upper_limit_picks_maximum_in_both_orders(values):
    assert worst(values, "max") == ("ff", 4.6)
    assert worst(reversed_order(values), "max") == ("ff", 4.6)


def test_negative_values_keep_their_sign():
    values = {"tt": -12.0, "ss": -13.5, "ff": -10.5}
    assert worst(values, "max") == ("ff", -10.5)
    assert worst(reversed_order(values), "max") == ("ff", -10.5)
    assert worst(values, "min") == ("ss", -13.5)


def test_tie_does_not_depend_on_order():
    values = {"tt": 1.0, "ff": 1.0, "ss": 2.0}
    assert worst(values, "min") == worst(reversed_order(values), "min")


@pytest.mark.parametrize("values, sense", [
    ({}, "min"),
    ({"tt": math.nan, "ss": 1.0}, "min"),
    ({"tt": math.inf}, "max"),
    ({"tt": 1.0}, "lower"),
])
def test_bad_input_fails(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)
