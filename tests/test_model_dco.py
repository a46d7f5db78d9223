# DCO run schedule and step response tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_lib  # noqa: E402

GUESS = 1e9
START = 30e-9


def guess(code):
    return GUESS


def test_schedule_of_known_points_and_steps():
    print("schedule: a settling code change, a band change and two steps")
    points = [((5, 0, 8), 2), ((5, 127, 8), 2), ((6, 64, 8), 10)]
    schedule, windows, holds, stop = model_lib.code_schedule(points, guess, model_lib.FINE_STEPS, (6, 0, 8), START)
    first = START + model_lib.BAND_SETTLE_S + 3 / GUESS
    second = first + model_lib.CODE_SETTLE_S + 3 / GUESS
    third = second + model_lib.BAND_SETTLE_S + 11 / GUESS
    assert schedule[0] == (0.0, 5, 0, 8)
    assert windows[0] == ((5, 0, 8), START + model_lib.BAND_SETTLE_S, pytest.approx(first), 2)
    assert windows[1][1] == pytest.approx(first + model_lib.CODE_SETTLE_S)
    assert windows[2][1:3] == (pytest.approx(second + model_lib.BAND_SETTLE_S), pytest.approx(third))
    assert schedule[1] == (pytest.approx(first), 5, 127, 8)
    assert schedule[2] == (pytest.approx(second), 6, 64, 8)
    setup = third + model_lib.STEP_BEFORE_S
    assert schedule[3] == (pytest.approx(third), 6, 0, 8)
    assert schedule[4] == (pytest.approx(setup), 6, 127, 8)
    assert holds[0]["before"] == pytest.approx(model_lib.STEP_BEFORE_S)
    assert holds[1]["before"] == pytest.approx(model_lib.STEP_HOLD_S)
    assert (holds[0]["from"], holds[0]["fine"], holds[1]["from"], holds[1]["fine"]) == (0, 127, 127, 0)
    assert stop == pytest.approx(setup + 2 * model_lib.STEP_HOLD_S)


def test_steps_start_from_the_last_point():
    print("schedule: the last point holds the first step's start code, so no setup hold")
    points = [((6, 64, 8), 2), ((6, 0, 8), 10)]
    schedule, windows, holds, stop = model_lib.code_schedule(points, guess, [(0, 127)], (6, 0, 8), START)
    changed = windows[0][2]
    assert len(schedule) == 3
    assert holds[0]["at"] == pytest.approx(windows[1][2] + model_lib.dco_lib.CODE_EDGE_S / 2)
    assert holds[0]["before"] == pytest.approx(windows[1][2] - changed)


def test_start_code_is_held_before_the_points():
    print("schedule: a wake-up code before the first point")
    schedule, windows, _, _ = model_lib.code_schedule([((2, 0, 8), 2)], guess, start_s=START, start_code=(7, 64, 8))
    assert schedule == [(0.0, 7, 64, 8), (START, 2, 0, 8)]
    assert windows[0][1] == pytest.approx(START + model_lib.BAND_SETTLE_S)


@pytest.mark.parametrize("points", [[], [((1, 2, 8), 2), ((1, 2, 8), 2)], [((1, 128, 8), 2)], [((32, 0, 8), 2)]])
def test_schedule_rejects_bad_points(points):
    print(f"schedule: {points}")
    with pytest.raises(ValueError):
        model_lib.code_schedule(points, guess)


def step_edges(low, high, lag, at, stop, slow_share=0.0, slow=20e-9):
    """Rising edges of a ring stepping from low to high Hz at `at`, with a lag and an optional slow part."""
    time = np.arange(0.0, stop, 1e-12)
    after = np.clip(time - at, 0.0, None)
    change = high - low
    cycles = low * time + change * after
    cycles -= change * (1 - slow_share) * lag * (1 - np.exp(-after / lag))
    cycles -= change * slow_share * slow * (1 - np.exp(-after / slow))
    whole = np.floor(cycles)
    index = np.nonzero(np.diff(whole) > 0)[0]
    return time[index] + (whole[index + 1] - cycles[index]) / (cycles[index + 1] - cycles[index]) * 1e-12


def one_step(low, high, lag, slow_share=0.0):
    at = 20e-9
    edges = step_edges(low, high, lag, at, at + model_lib.STEP_HOLD_S, slow_share)
    hold = {"fine": 127, "from": 0, "at": at, "length": model_lib.STEP_HOLD_S + 0.1e-9, "before": 12e-9}
    return edges, [hold]


@pytest.mark.parametrize("lag", [0.25e-9, 0.5e-9])
@pytest.mark.parametrize("low, high", [(1.05e9, 1.10e9), (1.10e9, 1.05e9)])
def test_step_lag_of_a_known_response(lag, low, high):
    print(f"step: {low / 1e9:.2f} to {high / 1e9:.2f} GHz with a {lag * 1e12:.0f} ps lag")
    edges, holds = one_step(low, high, lag)
    found, settle = model_lib.step_figures(edges, holds, 0.05e9 / 127)
    assert found == pytest.approx(lag, rel=0.05)
    assert settle < 0.01


def test_step_settling_of_a_slow_part():
    print("step: 1 % of the step settling with 20 ns")
    edges, holds = one_step(1.05e9, 1.10e9, 0.3e-9, slow_share=0.01)
    _, settle = model_lib.step_figures(edges, holds, 0.05e9 / 127)
    # The end of the hold is read over its last ten cycles, 9.1 ns at 1.10 GHz.
    late = np.mean(np.exp(-np.linspace(36e-9 - 10 / 1.1e9, 36e-9, 1000) / 20e-9))
    assert settle == pytest.approx(127 * 0.01 * (math.exp(-1) - late), rel=0.05)


def test_step_figures_need_a_large_step_and_a_gain():
    print("step: a small step gives no lag, and the gain must be positive")
    edges, holds = one_step(1.05e9, 1.10e9, 0.3e-9)
    holds[0]["from"] = 100
    with pytest.raises(model_lib.ModelError):
        model_lib.step_figures(edges, holds, 0.05e9 / 127)
    with pytest.raises(model_lib.ModelError):
        model_lib.step_figures(edges, [], 1e5)
    edges, holds = one_step(1.05e9, 1.10e9, 0.3e-9)
    with pytest.raises(model_lib.ModelError):
        model_lib.step_figures(edges, holds, 0.0)


def test_fine_band_points_end_at_the_first_step():
    print("fine band: the codes end at fine 0 and hold every bit and both aux ends")
    points = model_lib.fine_band_points(9)
    codes = [code for code, _ in points]
    assert codes[-1] == (9, 0, 8)
    assert {(9, 1 << bit, 8) for bit in range(7)} <= set(codes)
    assert {(9, 64, 0), (9, 64, 15), (9, 127, 8)} <= set(codes)
    assert dict(points)[(9, 1, 8)] == model_lib.BIT_CYCLES


@pytest.mark.parametrize("offset_ppm", [-1600.0, 0.0, 1200.0])
def test_preset_comes_from_the_woken_ring(monkeypatch, tmp_path, offset_ppm):
    print(f"preset: the map reads {offset_ppm:+.0f} ppm off the woken ring; the preset is the woken code nearest 1.1 GHz")
    gain, target = 0.45e6, 1.1e9

    def woken(code):
        return 1.07e9 + code * gain

    runs = []

    def fake_run(name, folder, points, guess_of, steps=(), step_code=None, start="boost", start_code=None, **_):
        runs.append((name, start, start_code, [code for code, _ in points]))
        return {"map": {code: woken(code[1]) for code, _ in points}, "holds": [], "edges": np.array([])}

    monkeypatch.setattr(model_lib, "measure_tdc", lambda *args, **kwargs: {})
    monkeypatch.setattr(model_lib, "measure_bands", lambda *args, **kwargs: {"map": {(b, 64, 8): 1.2e9 - b * 1e7 for b in range(32)}})
    monkeypatch.setattr(model_lib, "dco_run", fake_run)
    monkeypatch.setattr(model_lib, "fine_band_figures", lambda found, band: {})
    monkeypatch.setattr(model_lib, "code_hz", lambda blocks, band, fine, aux=8: woken(fine) * (1 + offset_ppm * 1e-6))
    monkeypatch.setattr(model_lib, "measure_prescaler", lambda *args, **kwargs: {})
    blocks = model_lib.measure_loop_blocks(tmp_path, target)
    best = min(range(128), key=lambda code: abs(woken(code) - target))
    assert blocks["preset"]["fine"] == best
    assert blocks["preset"]["hz"] == pytest.approx(woken(best))
    assert blocks["preset"]["gain_hz"] == pytest.approx(gain)
    assert [run[1] for run in runs] == ["boost", "wake", "wake"]
    assert tuple(runs[-1][2]) in runs[-1][3]
