import pytest

from gemrail import comparator
from gemrail.measure import LSB_MV, MeasureError


# BALANCE POINT
def test_balance_of_a_line_with_known_zero():
    drops = [9.0 + 0.1 * i for i in range(21)]
    difference = [2.5 * (x - 10.03) for x in drops]
    assert comparator.balance_mv(drops, difference) == pytest.approx(10.03, abs=1e-9)


def test_balance_of_a_falling_line():
    drops = [9.0 + 0.1 * i for i in range(21)]
    difference = [-0.7 * (x - 9.47) for x in drops]
    assert comparator.balance_mv(drops, difference) == pytest.approx(9.47, abs=1e-9)


def test_balance_on_a_sample_counts_once():
    assert comparator.balance_mv([1.0, 2.0, 3.0], [-1.0, 0.0, 1.0]) == 2.0


def test_balance_without_crossing_fails():
    with pytest.raises(MeasureError):
        comparator.balance_mv([1.0, 2.0, 3.0], [0.1, 0.2, 0.3])


def test_balance_with_two_crossings_fails():
    with pytest.raises(MeasureError):
        comparator.balance_mv([1.0, 2.0, 3.0, 4.0], [-1.0, 1.0, -1.0, -2.0])


def test_balance_with_unequal_lengths_fails():
    with pytest.raises(MeasureError):
        comparator.balance_mv([1.0, 2.0, 3.0], [-1.0, 1.0])


def test_balance_with_drops_out_of_order_fails():
    with pytest.raises(MeasureError):
        comparator.balance_mv([1.0, 3.0, 2.0], [-1.0, 0.5, 1.0])


# FLIP POINT
def test_flip_of_a_rising_decision():
    calls = []

    def decide(x):
        calls.append(x)
        return x > 10.0234

    flip = comparator.flip_mv(decide, 10.0, 0.08, 5, 4)
    assert flip == pytest.approx(10.0234, abs=0.01)
    assert len(calls) == 6


def test_flip_of_a_falling_decision():
    flip = comparator.flip_mv(lambda x: x < 9.961, 10.0, 0.08, 5, 4)
    assert flip == pytest.approx(9.961, abs=0.01)


def test_flip_beyond_the_first_window_widens():
    flip = comparator.flip_mv(lambda x: x > 10.5, 10.0, 0.08, 5, 8)
    assert flip == pytest.approx(10.5, abs=0.01)


def test_flip_that_never_comes_fails():
    with pytest.raises(MeasureError):
        comparator.flip_mv(lambda x: True, 10.0, 0.08, 2, 4)


# OFFSET SIGN AND SCALE
def test_offset_is_the_reading_less_the_input():
    assert comparator.TRIAL_MV == pytest.approx(10.0)
    assert comparator.offset_mv(10.0 + 3 * LSB_MV) == pytest.approx(-3 * LSB_MV)
    assert comparator.offset_mv(10.0 - 2 * LSB_MV) == pytest.approx(2 * LSB_MV)
