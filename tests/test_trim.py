import math

import pytest

from model.trim import TOP, range_margin, search

TARGET = 10e-6


def ladder(gain):
    # current against code for the series ladder, scaled by a process gain
    return lambda code: TARGET * gain / (1.33 - 0.018 * code)


@pytest.mark.parametrize("gain", [0.77, 0.87, 0.95, 1.0, 1.05, 1.176, 1.32])
def test_search_finds_nearest_code(gain):
    measure = ladder(gain)
    code, runs = search(measure, TARGET)
    best = min(range(TOP + 1), key=lambda c: abs(measure(c) - TARGET))
    assert code == best
    assert len(runs) <= 7
    assert all(measure(c) == i for c, i in runs)


def test_search_nominal_code_is_18():
    code, _ = search(ladder(1.0), TARGET)
    assert code == 18


def test_search_direction():
    # a block that gives too much current must be trimmed to a lower code
    high, _ = search(ladder(1.15), TARGET)
    low, _ = search(ladder(0.9), TARGET)
    assert high < 18 < low


def test_search_ends_of_range():
    assert search(ladder(2.0), TARGET)[0] == 0
    assert search(ladder(0.5), TARGET)[0] == TOP


@pytest.mark.parametrize("bad", [math.nan, -1e-6, 0.0, None, "10u"])
def test_search_bad_measurement_fails(bad):
    with pytest.raises(ValueError):
        search(lambda code: bad, TARGET)


def test_range_margin_both_orders():
    assert range_margin(8e-6, 15e-6, TARGET) == pytest.approx(20)
    assert range_margin(5e-6, 11e-6, TARGET) == pytest.approx(10)
    with pytest.raises(ValueError):
        range_margin(15e-6, 8e-6, TARGET)
