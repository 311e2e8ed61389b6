"""Tests of the code error's best code among the chosen code and its neighbours."""

import pytest

from wheeltrim import trim


def test_nearest_on_a_log_scale():
    # 15 lies nearer 2.0 MHz on a linear scale, 16 on a log scale
    assert trim.nearest_code({15: 1.905, 16: 2.099}, 2.0) == 16
    assert trim.nearest_code({16: 2.099, 15: 1.905}, 2.0) == 16


def test_nearest_in_either_order():
    assert trim.nearest_code({14: 1.93, 15: 1.97, 16: 2.01}, 2.011) == 16
    assert trim.nearest_code({16: 2.01, 15: 1.97, 14: 1.93}, 2.011) == 16
    assert trim.nearest_code({16: 2.005, 17: 2.048, 18: 2.09}, 2.011) == 16


def test_neighbours_clamped():
    assert trim.neighbours(0) == [0, 1]
    assert trim.neighbours(16) == [15, 16, 17]
    assert trim.neighbours(31) == [30, 31]


def test_nothing_to_choose_from():
    with pytest.raises(ValueError):
        trim.nearest_code({}, 2.0)
