# TDC transfer tests
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ngspice_run  # noqa: E402
import tdc  # noqa: E402
import tdc_lib  # noqa: E402

TAU = 30e-12


def ideal(edges_tau, offsets_tau, lead_at=0.0):
    """Codes of a mid-rise TDC whose bin edges sit at edges_tau, signed by where lead flips."""
    codes = []
    for offset in offsets_tau:
        stages = sum(1 for edge in edges_tau if abs(offset - lead_at) > edge)
        codes.append((1 if offset > lead_at else -1) * (2 * min(stages, tdc_lib.TAPS) + 1))
    return codes


def test_bins_of_a_known_transfer():
    print("tdc: bins of a 1 tau line swept every 0.1 tau")
    offsets = np.arange(-3.45, 3.5, 0.1)
    codes = ideal([1.0, 2.0, 3.0], offsets)
    found = tdc_lib.bins(offsets * TAU, codes)
    assert [code for code, _ in found] == [-5, -3, -1, 1, 3, 5]
    assert all(width == pytest.approx(TAU, rel=1e-6) for _, width in found)
    assert tdc_lib.monotonic(offsets * TAU, codes) == 1
    widest, narrowest = tdc_lib.bin_extremes(offsets * TAU, codes, TAU)
    assert widest == pytest.approx(1.0) and narrowest == pytest.approx(1.0)


def test_unequal_bins_in_both_orders():
    print("tdc: a wide bin and a narrow bin, on either side")
    offsets = np.arange(-4.45, 4.5, 0.1)
    wide_first = ideal([1.0, 2.5, 3.0], offsets)
    wide_last = [-code for code in reversed(wide_first)]
    for codes in (wide_first, wide_last):
        widest, narrowest = tdc_lib.bin_extremes(offsets * TAU, codes, TAU)
        assert widest == pytest.approx(1.5) and narrowest == pytest.approx(0.5)
    lopsided = ideal([0.4, 1.0, 4.0], offsets, lead_at=0.25)
    widest, narrowest = tdc_lib.bin_extremes(offsets * TAU, lopsided, TAU)
    assert widest == pytest.approx(3.0) and narrowest == pytest.approx(0.4)
    assert tdc_lib.bin_extremes(offsets * TAU, lopsided, 2 * TAU) == pytest.approx((1.5, 0.2))


def test_skipped_code_is_a_bin_of_width_zero():
    print("tdc: a code that never appears")
    offsets = np.arange(-2.95, 3.0, 0.1)
    codes = [3 if code == 1 else code for code in ideal([1.0, 2.0], offsets)]
    found = dict(tdc_lib.bins(offsets * TAU, codes))
    assert found[1] == 0.0
    assert found[-1] == pytest.approx(TAU, rel=1e-6)
    assert found[3] == pytest.approx(2 * TAU, rel=1e-6)
    assert tdc_lib.bin_extremes(offsets * TAU, codes, TAU)[1] == 0.0
    assert tdc_lib.monotonic(offsets * TAU, codes) == 1


def test_swapped_sign_and_backward_step():
    print("tdc: a transfer with its sign swapped, and one that steps back")
    offsets = np.arange(-2.95, 3.0, 0.1)
    codes = ideal([1.0, 2.0], offsets)
    swapped = [-code for code in codes]
    assert tdc_lib.monotonic(offsets * TAU, swapped) == 0
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.bins(offsets * TAU, swapped)
    stepped = list(codes)
    stepped[40] = stepped[39] - 2
    assert tdc_lib.monotonic(offsets * TAU, stepped) == 0
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.bin_extremes(offsets * TAU, stepped, TAU)


def test_full_scale_beyond_the_line():
    print("tdc: the line saturates at +/-33 and stays monotonic")
    offsets = [-22.0, -2.0, -0.5, 0.5, 2.0, 22.0]
    codes = ideal([float(stage) for stage in range(1, 17)], offsets)
    assert codes[0] == -33 and codes[-1] == 33
    assert tdc_lib.monotonic(np.array(offsets) * TAU, codes) == 1
    assert tdc_lib.monotonic(np.array(offsets) * TAU, [31, *codes[1:]]) == 0


def test_reach_takes_the_shorter_side():
    print("tdc: reach of a sweep about an off-centre crossing, both sides")
    offsets = np.linspace(-3.0, 3.5, 14) * TAU
    assert tdc_lib.reach(offsets, 0.2 * TAU, TAU) == pytest.approx(3.2)
    assert tdc_lib.reach(-offsets[::-1], -0.2 * TAU, TAU) == pytest.approx(3.2)
    assert tdc_lib.reach(offsets, 0.5 * TAU, TAU) == pytest.approx(3.0)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.reach(offsets, 4.0 * TAU, TAU)


def test_garbled_transfers_fail():
    print("tdc: empty, unequal, non-finite, even, out-of-range and unordered input")
    offsets = [0.0, 1.0, 2.0]
    bad = [
        ([], []),
        (offsets, [1, 3]),
        ([0.0, float("nan"), 2.0], [1, 1, 3]),
        (offsets, [1, 2, 3]),
        (offsets, [1, 3, 35]),
        (offsets, [1, 1.5, 3]),
        ([0.0, 2.0, 1.0], [1, 1, 3]),
        ([0.0, 0.0, 1.0], [1, 1, 3]),
        (offsets, ["1", "x", "3"]),
    ]
    for these_offsets, codes in bad:
        for function in (tdc_lib.monotonic, tdc_lib.bins):
            with pytest.raises(tdc_lib.MeasurementFailed):
                function(these_offsets, codes)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.bin_extremes(offsets, [1, 1, 1], TAU)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.bin_extremes(offsets, [1, 3, 5], 0.0)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.reach([], 0.0, TAU)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.reach(offsets, float("nan"), TAU)


def test_sweep_offsets_cover_the_lock_point():
    print("tdc: the first run rises, spans 3.6 tau about the lock point, passes the flip and the line's ends")
    offsets, span = tdc.sweep_offsets()
    assert all(b > a for a, b in zip(offsets, offsets[1:]))
    lock = -tdc_lib.LOCK_TAU
    assert span[0] <= lock - 3.5 and span[1] >= lock + 3.5
    line = [offset for offset in offsets if span[0] <= offset <= span[1]]
    assert np.diff(line) == pytest.approx([tdc.LINE_STEP_TAU] * (len(line) - 1))
    assert [offset for offset in offsets if abs(offset) < 1] == list(tdc.FLIP_TAU)
    assert offsets[0] - lock <= -22 and offsets[-1] - lock >= 22
    assert offsets[0] <= -(tdc_lib.TAPS + 2) and offsets[-1] >= tdc_lib.TAPS + 2


def test_decode_puts_zero_mid_line():
    print("tdc: the logic's decode crosses zero between 7 and 8 stages with the divider first")
    assert tdc_lib.decode(7, False, False) == 2 and tdc_lib.decode(8, False, False) == -2
    assert tdc_lib.decode(0, True, False) == 2 * 1 + 32 and tdc_lib.decode(0, False, False) == -2 + 32
    assert tdc_lib.decode(8, False, False, 3) == 1
    assert tdc_lib.decode(15, True, False) == 66 and tdc_lib.decode(15, False, False) == -30
    assert tdc_lib.decode(16, False, False) == -66 and tdc_lib.decode(3, True, True) == 66
    assert tdc_lib.decode(2, False, True) == -66
    rows = [(0.0, stages, False, False, 0, 0.0, 0.0) for stages in (9, 8, 7, 6)]
    assert [tdc.error_code(row) for row in rows] == [-3, -1, 1, 3]


def test_zero_crossing_is_found_once():
    print("tdc: the crossing from -1 to +1, and sweeps that miss it or cross twice")
    row = lambda stages, lead=False: (0.0, stages, lead, False, 0, 0.0, 0.0)  # noqa: E731
    assert tdc.zero_crossing([row(10), row(9), row(8), row(7), row(6)]) == 3
    with pytest.raises(ngspice_run.SimulationFailed):
        tdc.zero_crossing([row(10), row(9), row(8)])
    with pytest.raises(ngspice_run.SimulationFailed):
        tdc.zero_crossing([row(9), row(7), row(6)])
    with pytest.raises(ngspice_run.SimulationFailed):
        tdc.zero_crossing([row(9), row(8), row(7), row(8), row(7)])


def test_refine_splits_the_chosen_steps():
    print("tdc: quarters of the brackets about the zero crossing")
    offsets = [-1.2, -0.9, -0.6, -0.3, 0.0, 0.3]
    codes = [-5, -3, -3, -1, 1, 3]
    found = tdc_lib.refine_offsets(offsets, codes, ((-3, -1), (-1, 1)), 3)
    assert found == pytest.approx([-0.525, -0.45, -0.375, -0.225, -0.15, -0.075])
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.refine_offsets(offsets, codes, ((1, 5),), 3)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.refine_offsets(offsets, [-5, -3, -1, -3, -1, 3], ((-3, -1),), 3)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.refine_offsets(offsets[::-1], codes, ((-3, -1),), 3)


def test_offset_sources_place_each_edge(tmp_path):
    print("tdc: piecewise-linear ckp and div_d for given centre and tau")
    lines = tdc_lib.offset_sources(1.8, [-1.0, 0.5, 2.0]).splitlines()
    vectors = {}
    for line in lines:
        if line.startswith("compose "):
            name, _, *numbers = line.split()[1:]
            assert all(number.startswith("(") for number in numbers if "-" in number.split("e")[0])
            vectors[name] = np.array([float(number.strip("()")) for number in numbers])
    center, tau = -100e-12, 30e-12
    ckp = vectors["ckp_base"] + center * vectors["ckp_mask"] + tau * vectors["ckp_scale"]
    times, levels = ckp[0::2], ckp[1::2]
    assert np.all(np.diff(times) > 0)
    rises = times[1:][(levels[1:] > 0.9) & (levels[:-1] < 0.9)] - 40e-12
    measured = rises[0::2]
    reference = tdc_lib.FIRST_EDGE + 100e-12 + np.arange(4) * tdc_lib.REFERENCE_PERIOD
    assert measured - reference == pytest.approx([center - tau, center - tau, center + 0.5 * tau, center + 2 * tau])
    assert rises[1::2] - measured == pytest.approx([tdc_lib.REFERENCE_PERIOD / 2] * 4)
    div = vectors["div_base"] + center * vectors["div_mask"] + tau * vectors["div_scale"]
    assert np.all(np.diff(div[0::2]) > 0)
    assert any(line.startswith("alter @vckp[pwl]") for line in lines)
    assert any(line.startswith("alter @vdiv[pwl]") for line in lines)


def test_dither_sources_change_on_the_falling_edge():
    print("tdc: dith0 and dith1 hold each cycle's state from the falling reference edge before it")
    states = [0, 1, 2, 3, 2]
    vectors = {}
    for line in tdc_lib.dither_sources(1.8, states, len(states)).splitlines():
        if line.startswith("compose "):
            vectors[line.split()[1]] = np.array([float(number) for number in line.split()[3:]])
    for bit in (0, 1):
        times, levels = vectors[f"dith{bit}_pwl"][0::2], vectors[f"dith{bit}_pwl"][1::2]
        assert np.all(np.diff(times) > 0)
        for cycle, state in enumerate(states, start=1):
            edge = tdc_lib.FIRST_EDGE + cycle * tdc_lib.REFERENCE_PERIOD
            level = np.interp(edge, times, levels)
            assert level == pytest.approx(1.8 if (state >> bit) & 1 else 0.0)
            before = np.interp(edge - tdc_lib.REFERENCE_PERIOD / 2 + 0.2e-9, times, levels)
            previous = states[cycle - 2] if cycle > 1 else states[0]
            assert before == pytest.approx(1.8 if (previous >> bit) & 1 else 0.0)
    with pytest.raises(ngspice_run.SimulationFailed):
        tdc_lib.dither_sources(1.8, [0, 4], 2)
    with pytest.raises(ngspice_run.SimulationFailed):
        tdc_lib.dither_sources(1.8, [0, 1], 3)


def test_state_delays_against_state_zero():
    print("tdc: each state's mean delay less state 0's, in both orders, and bad input")
    tau = 30e-12
    states = [3, 2, 1, 0, 0, 1, 2, 3]
    delays = [300e-12 + [0.0, 7e-12, 16e-12, 23e-12][state] for state in states]
    assert tdc_lib.state_delays(delays, states, tau) == pytest.approx([0.0, 7e-12, 16e-12, 23e-12])
    flipped = [300e-12 - [0.0, 7e-12, 16e-12, 23e-12][state] for state in states]
    assert tdc_lib.state_delays(flipped, states, tau) == pytest.approx([0.0, -7e-12, -16e-12, -23e-12])
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.state_delays(delays[:-1] + [float("nan")], states, tau)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.state_delays(delays[:3], states[:3], tau)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.state_delays(delays[:-1] + [delays[-1] + 5e-12], states, tau)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.state_delays(delays, states, 0.0)


def test_dither_delays_from_one_run(monkeypatch):
    print("tdc: dither_delays gives the line's tau and each state's delay from state 0")
    tau = 30e-12
    added = [0.0, 7.5e-12, 15.2e-12, 22.9e-12]
    asked = {}

    def run(name, offsets, folder=None, max_step="100p", states=None, known=None):
        asked.update(offsets=offsets, states=states)
        rows = [(-2e-10, 8, False, False, 0, tau * (1 + 0.01 * k), 3e-10 + added[state])
                for k, state in enumerate(states)]
        return {"tau_line": tau, "center_source": 0.0}, rows

    monkeypatch.setattr(tdc_lib, "sweep_at", run)
    found = tdc_lib.dither_delays()
    assert sorted(asked["states"]) == [0, 1, 2, 3]
    assert all(offset == -tdc_lib.LOCK_TAU for offset in asked["offsets"])
    assert found["delays_s"][0] == 0.0
    assert found["delays_s"] == pytest.approx(added)
    assert found["tau_s"] == pytest.approx(tau * 1.015)

    def broken(name, offsets, folder=None, max_step="100p", states=None, known=None):
        return run(name, offsets, folder, max_step, states, known)[0], [
            (-2e-10, 8, False, False, 0, float("nan"), 3e-10) for _ in states]

    monkeypatch.setattr(tdc_lib, "sweep_at", broken)
    with pytest.raises(tdc_lib.MeasurementFailed):
        tdc_lib.dither_delays()
