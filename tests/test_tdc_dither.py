# TDC dither tests
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tdc_dither  # noqa: E402
import tdc_lib  # noqa: E402

TAU = 30e-12
QUARTERS = [0.0, 0.25 * TAU, 0.5 * TAU, 0.75 * TAU]


def cycles(edges_tau, delays, phases_tau, top=12):
    """Pin offsets less each state's delay and the m that an ideal line with edges_tau gives there."""
    shifted, stages = [], []
    for phase in phases_tau:
        for delay in delays:
            place = phase * TAU - delay
            shifted.append(place)
            stages.append(top - sum(1 for edge in edges_tau if place >= edge * TAU))
    return shifted, stages


def numeric_slope(top, edges, delays, center, half_width, points=20001):
    phase = np.linspace(center - half_width, center + half_width, points)
    return np.polyfit(phase, tdc_dither.averaged_code(phase, top, edges, delays), 1)[0]


def test_edges_from_every_state():
    print("dither: edges of one transfer seen through four shifted states")
    edges_tau = [-2.0, -1.0, 0.0, 1.0, 2.0]
    shifted, stages = cycles(edges_tau, QUARTERS, np.arange(-3.0, 3.01, 0.1))
    top, edges = tdc_dither.transfer_edges(shifted, stages)
    assert top == 12 - 0
    found = [edge / TAU for edge, _, _ in edges]
    assert found == pytest.approx(edges_tau, abs=0.03)
    assert all(width <= 0.05 * TAU for _, width, _ in edges)
    reversed_top, reversed_edges = tdc_dither.transfer_edges(shifted[::-1], stages[::-1])
    assert reversed_top == top and [edge for edge, _, _ in reversed_edges] == pytest.approx([e for e, _, _ in edges])


def test_states_that_disagree_fail():
    print("dither: a state whose delay is wrong breaks the single transfer")
    shifted, stages = cycles([-1.0, 0.0, 1.0], QUARTERS, np.arange(-2.0, 2.01, 0.25))
    wrong = [place + (0.5 * TAU if k % 4 == 3 else 0.0) for k, place in enumerate(shifted)]
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_dither.transfer_edges(wrong, stages)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_dither.transfer_edges(shifted[:1], stages[:1])
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_dither.transfer_edges(shifted[:-1] + [float("nan")], stages)


def test_lock_point_is_the_undithered_edge_from_eight_to_seven():
    print("dither: the averaged code crosses zero where state 0 steps from 8 to 7")
    edges = [(edge * TAU, 0.01 * TAU, 1) for edge in (-2.0, -1.0, 0.0, 1.0, 2.0)]
    top = 10
    lock = tdc_dither.lock_point(top, edges, QUARTERS)
    assert lock == pytest.approx(0.0, abs=1e-18)
    assert tdc_dither.averaged_code([lock - 1e-15], top, edges, QUARTERS)[0] == pytest.approx(-0.125)
    assert tdc_dither.averaged_code([lock + 1e-15], top, edges, QUARTERS)[0] == pytest.approx(0.125)


def test_slope_of_uniform_bins():
    print("dither: slope of one stage a tau with quarter-stage dither, and of two-tau stages")
    edges = [(edge * TAU, 0.01 * TAU, 1) for edge in range(-4, 5)]
    top = 12
    lock = tdc_dither.lock_point(top, edges, QUARTERS)
    slope = tdc_dither.slope(top, edges, QUARTERS, lock, TAU) * TAU
    assert slope == pytest.approx(1 - 0.125 ** 2, abs=1e-9)
    assert slope == pytest.approx(numeric_slope(top, edges, QUARTERS, lock, TAU) * TAU, abs=2e-3)
    wide = [(2 * edge, width, count) for edge, width, count in edges]
    wide_delays = [2 * delay for delay in QUARTERS]
    lock = tdc_dither.lock_point(top, wide, wide_delays)
    assert tdc_dither.slope(top, wide, wide_delays, lock, TAU) * TAU == pytest.approx(0.5 * (1 - 0.25 ** 2))


def test_slope_of_uneven_bins_in_both_orders():
    print("dither: a narrow bin below or above the lock point, against a dense fit")
    for widths in ((0.8, 1.2), (1.2, 0.8)):
        places = [0.0]
        for k in range(5):
            places.append(places[-1] + widths[k % 2])
            places.insert(0, places[0] - widths[(k + 1) % 2])
        edges = [(place * TAU, 0.01 * TAU, 1) for place in places]
        top = 8 + 6
        delays = [0.0, 0.22 * TAU, 0.47 * TAU, 0.71 * TAU]
        lock = tdc_dither.lock_point(top, edges, delays)
        exact = tdc_dither.slope(top, edges, delays, lock, TAU)
        assert exact == pytest.approx(numeric_slope(top, edges, delays, lock, TAU), rel=3e-3)
        assert 0.9 < exact * TAU < 1.15


def test_coverage_fails_when_the_fit_is_not_reached():
    print("dither: cycles that stop short of the fit, or a coarse edge inside it")
    shifted = [-2e-11, 0.0, 2e-11]
    edges = [(0.0, 0.05 * TAU, 1)]
    tdc_dither.covered(shifted, edges, -1e-11, 1e-11, 0.1 * TAU)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_dither.covered(shifted, edges, -3e-11, 1e-11, 0.1 * TAU)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_dither.covered(shifted, [(0.0, 0.3 * TAU, 1)], -1e-11, 1e-11, 0.1 * TAU)
