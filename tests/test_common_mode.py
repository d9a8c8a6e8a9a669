import numpy as np
import pytest

from mikab.waveform import common_mode_edges

LEVELS = np.round(np.arange(0.2, 1.71, 0.01), 4)


def plateau(low, high, top=80.0, slope=400.0):
    # gain in dB, flat between low and high, falling 400 dB/V outside
    return top - slope * (np.clip(low - LEVELS, 0, None) + np.clip(LEVELS - high, 0, None))


def test_edges_of_a_plateau():
    gain = plateau(0.5, 1.3)
    low, high = common_mode_edges(LEVELS, [gain], np.ones(len(LEVELS)), 0.75)
    assert low == pytest.approx(0.5 - 3 / 400, abs=1e-3)
    assert high == pytest.approx(1.3 + 3 / 400, abs=1e-3)


@pytest.mark.parametrize("order", [0, 1])
def test_worst_curve_sets_each_edge_in_either_order(order):
    # the DC gain limits the top, the bandwidth the bottom
    curves = [plateau(0.3, 1.2), plateau(0.55, 1.6, top=20)]
    if order:
        curves.reverse()
    low, high = common_mode_edges(LEVELS, curves, np.ones(len(LEVELS)), 0.75)
    assert low == pytest.approx(0.5425, abs=1e-3)
    assert high == pytest.approx(1.2075, abs=1e-3)


def test_lost_output_is_an_edge():
    holding = LEVELS < 1.0
    low, high = common_mode_edges(LEVELS, [plateau(0.5, 1.3)], holding, 0.75)
    assert high == pytest.approx(0.99, abs=1e-6)


def test_operating_level_outside_fails():
    with pytest.raises(ValueError):
        common_mode_edges(LEVELS, [plateau(0.5, 1.3)], np.ones(len(LEVELS)), 1.8)


def test_no_edge_in_sweep_fails():
    with pytest.raises(ValueError):
        common_mode_edges(LEVELS, [np.full(len(LEVELS), 80.0)], np.ones(len(LEVELS)), 0.75)


def test_not_holding_at_operating_level_fails():
    with pytest.raises(ValueError):
        common_mode_edges(LEVELS, [plateau(0.5, 1.3)], LEVELS > 0.9, 0.75)
