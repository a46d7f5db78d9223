# DCO measurement tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco  # noqa: E402
import dco_lib  # noqa: E402

F0 = 1.0e9
F1 = 1.02e9
STEP_AT = 40e-9


def edges_of(phase, stop, step=0.2e-12):
    """Times at which a phase record, in cycles, passes each whole number."""
    time = np.arange(0, stop, step)
    cycles = phase(time)
    whole = np.arange(math.ceil(cycles[0]), math.floor(cycles[-1]) + 1)
    return np.interp(whole, cycles, time)


def lagged_phase(tau, f0=F0, f1=F1, at=STEP_AT):
    """Phase of a ring whose frequency moves from f0 to f1 at `at` with a first-order lag tau."""
    def phase(time):
        after = np.clip(time - at, 0, None)
        settled = (f1 - f0) * (after - tau * (1 - np.exp(-after / tau)))
        return f0 * time + settled
    return phase


def sine(time, frequency):
    return np.sin(2 * np.pi * frequency * time)


def test_rising_edges_of_a_sine():
    print("dco: edges of a 1 GHz sine")
    time = np.linspace(0, 10e-9, 20001)
    edges = dco_lib.rising_edges(time, sine(time - 0.25e-9, F0))
    assert len(edges) == 10
    assert np.allclose(np.diff(edges), 1 / F0, rtol=1e-6)
    assert edges[0] == pytest.approx(0.25e-9, abs=1e-14)


def test_rising_edges_reject_garbled_records():
    print("dco: garbled waveforms fail")
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.rising_edges(time, np.ones(10))
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.rising_edges(time[::-1], sine(time, F0))
    values = sine(time, F0)
    values[3] = np.nan
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.rising_edges(time, values)


def test_window_frequency_counts_whole_cycles():
    print("dco: window of ten cycles at 1.02 GHz")
    edges = np.arange(40) / F1
    assert dco_lib.window_frequency(edges, 0, 35e-9, cycles=10) == pytest.approx(F1, rel=1e-12)
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.window_frequency(edges, 0, 8e-9, cycles=10)


def test_lag_of_a_known_phase_record():
    print("dco: lag of first-order steps of 0.2 and 0.4 ns, up and down")
    for tau in (0.2e-9, 0.4e-9):
        for f0, f1 in ((F0, F1), (F1, F0)):
            edges = edges_of(lagged_phase(tau, f0, f1), 80e-9)
            lag, before, after = dco_lib.phase_lag(edges, STEP_AT, (-30e-9, -0.5e-9), (8e-9, 39e-9))
            assert lag == pytest.approx(tau, abs=0.01e-9)
            assert before == pytest.approx(f0, rel=1e-6)
            assert after == pytest.approx(f1, rel=1e-6)


def test_lag_fails_without_a_step():
    print("dco: no step, no lag")
    edges = np.arange(80) / F0
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.phase_lag(edges, STEP_AT, (-30e-9, -0.5e-9), (8e-9, 39e-9))


def test_settling_error_against_the_final_frequency():
    print("dco: a first-order step read ten cycles around 20 ns")
    tau = 5e-9
    edges = edges_of(lagged_phase(tau), 100e-9)
    at_20 = dco_lib.centred_frequency(edges, STEP_AT + 20e-9, cycles=10)
    final = dco_lib.window_frequency(edges, 90e-9, 100e-9, cycles=10)
    assert final == pytest.approx(F1, rel=1e-6)

    # the window's mean frequency falls short of F1 by the lag's share over it
    middle = int(np.argmin(np.abs(edges - STEP_AT - 20e-9)))
    start, stop = edges[middle - 5] - STEP_AT, edges[middle + 5] - STEP_AT
    short = (F1 - F0) * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)
    assert F1 - at_20 == pytest.approx(short, rel=0.02)
    assert (F1 - at_20) / ((F1 - F0) / 127) == pytest.approx(2.88, rel=0.02)


def test_settling_time_picks_the_last_excursion():
    print("dco: settling time in both directions")
    ends = np.arange(1, 41) * 10e-9
    for sign in (1, -1):
        frequencies = np.full(40, F0)
        frequencies[:12] = F0 * (1 + sign * 0.02)
        frequencies[20] = F0 * (1 - sign * 0.002)
        assert dco_lib.settling_time(ends, frequencies, F0, 1e-3, 5e-9) == pytest.approx(ends[20] - 5e-9)
        assert dco_lib.settling_time(ends, frequencies, F0, 5e-3, 5e-9) == pytest.approx(ends[11] - 5e-9)


def test_settling_time_fails_near_the_record_end():
    print("dco: an excursion at the end of the record fails")
    ends = np.arange(1, 21) * 10e-9
    frequencies = np.full(20, F0)
    frequencies[-2] = F0 * 1.01
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.settling_time(ends, frequencies, F0, 1e-3, 0.0)
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.settling_time([], [], F0, 1e-3, 0.0)


def band_map(shares):
    """A map of 20 MHz steps and 60 MHz fine spans, with the pairs in shares overlapping by that share."""
    found = {}
    for band in range(dco_lib.BANDS):
        centre = 1.3e9 - 20e6 * band
        found[(band, 0, 8)] = centre - 30e6
        found[(band, 64, 8)] = centre
        found[(band, 127, 8)] = centre + 30e6
    for band, share in shares.items():
        found[(band, 0, 8)] = found[(band + 1, 127, 8)] - share * 20e6
    return found


def test_worst_overlap_in_both_orders():
    print("dco: least overlap found first or last")
    for shares in ({3: 0.15, 20: 0.45}, {3: 0.45, 20: 0.15}):
        overlap, band = dco_lib.worst_overlap(band_map(shares))
        assert band == min(shares, key=shares.get)
        assert overlap == pytest.approx(15.0)


def test_overlap_of_a_regular_map():
    print("dco: a regular map overlaps by two steps")
    overlap, _ = dco_lib.worst_overlap(band_map({}))
    assert overlap == pytest.approx(200.0)


def test_overlap_fails_on_a_missing_or_reversed_band():
    print("dco: missing code and reversed bands fail")
    found = band_map({})
    del found[(7, 127, 8)]
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.worst_overlap(found)
    found = band_map({})
    found[(5, 64, 8)], found[(6, 64, 8)] = found[(6, 64, 8)], found[(5, 64, 8)]
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.worst_overlap(found)


def test_code_waves_switch_only_changed_bits():
    print("dco: code sources for 63 to 64 at 10 ns")
    waves = dco_lib.code_waves([(0.0, 16, 63, 8), (10e-9, 16, 64, 8)], 1.8)
    assert waves["band4"] == "1.8" and waves["band0"] == "0"
    assert waves["aux3"] == "1.8" and waves["aux0"] == "0"
    for bit in range(6):
        assert waves[f"fine{bit}"].startswith("pwl(0.000000e+00 1.8 1.000000e-08 1.8")
    assert waves["fine6"].startswith("pwl(0.000000e+00 0 1.000000e-08 0")
    with pytest.raises(ValueError):
        dco_lib.code_waves([(0.0, 32, 0, 8)], 1.8)
    with pytest.raises(ValueError):
        dco_lib.code_waves([(0.0, 16, 0, 8), (0.05e-9, 16, 1, 8)], 1.8)


def short_record(release, stop, vdd=1.8, step=0.1e-9):
    """A filter short that is high from zero and falls in 100 ps at release."""
    time = np.arange(0, stop, step)
    return time, np.interp(time, [0, release, release + 0.1e-9, stop], [vdd, vdd, 0, 0])


def test_release_time_of_a_known_short():
    print("dco: short falling at 205 ns")
    time, short = short_record(205e-9, 300e-9)
    assert dco_lib.release_time(time, short, 1.8, 5e-9) == pytest.approx(205.05e-9, abs=1e-12)
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.release_time(time, np.full_like(time, 1.8), 1.8, 5e-9)


def test_wake_settling_against_a_given_final():
    print("dco: wake-up from 2 % fast")
    tau = 20e-9
    event = 5e-9

    def phase(time):
        after = np.clip(time - event, 0, None)
        return F0 * time + 0.02 * F0 * tau * (1 - np.exp(-after / tau))

    edges = edges_of(phase, 320e-9)
    seconds, end = dco_lib.wake_settling(edges, event, 300e-9, F0)
    assert end == pytest.approx(F0, rel=1e-5)

    # 2 % decaying to 0.1 % takes tau ln 20, give or take a ten-cycle window
    assert seconds == pytest.approx(tau * math.log(20), abs=12e-9)
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.wake_settling(edges, event, 90e-9, F0)
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.wake_settling(edges, event, 300e-9, F0 * 1.01)


def step_result(ends):
    """A sweep result with one full-scale step at STEP_AT and holds ending at the given (fine, from, Hz)."""
    edges = edges_of(lagged_phase(0.3e-9), 80e-9)
    holds = [{"fine": fine, "from": start, "at": STEP_AT, "length": 36e-9, "frequency_end": hz,
              "frequency_20ns": hz} for fine, start, hz in ends]
    return {"edges": edges, "holds": holds}


def test_memory_of_one_code_reached_two_ways():
    print("dco: fine 127 ends 0.05 LSB apart after two different codes, in both orders")
    gain = (F1 - F0) / 127
    for first, second in ((F1, F1 + 0.05 * gain), (F1 + 0.05 * gain, F1)):
        result = step_result([(127, 0, first), (0, 127, F0), (127, None, second)])
        lag, settle, memory = dco_lib.step_response(result, gain)
        assert memory == pytest.approx(0.05, rel=1e-6)
        assert settle == pytest.approx(0.0, abs=1e-9)
        assert lag == pytest.approx(0.3e-9, abs=0.01e-9)


def test_memory_is_zero_for_codes_held_once():
    print("dco: no code held twice, no memory")
    gain = (F1 - F0) / 127
    _, _, memory = dco_lib.step_response(step_result([(127, 0, F1), (0, 127, F0)]), gain)
    assert memory == 0.0
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.step_response(step_result([(127, 0, F1)]), -gain)


def test_latest_frequency_takes_either_crossing():
    print("dco: one period at 1.02 GHz from windows of 1.5 periods, rising or falling first")
    rising = np.arange(20) / F1
    falling = rising + 0.5 / F1
    period = 1 / F1
    for start in (0.1 * period, 0.6 * period, 3.3 * period):
        stop = start + 1.5 * period
        assert dco_lib.latest_frequency(rising, falling, start, stop) == pytest.approx(F1, rel=1e-12)
        assert dco_lib.latest_frequency(falling, rising, start, stop) == pytest.approx(F1, rel=1e-12)

    # the set that ends later wins, in either argument order
    stretched = falling.copy()
    stretched[2:] += 0.01 * period
    for first, second in ((rising, stretched), (stretched, rising)):
        assert dco_lib.latest_frequency(first, second, 0.1 * period, 2.2 * period) == pytest.approx(F1, rel=1e-9)
        assert dco_lib.latest_frequency(first, second, 0.4 * period, 2.6 * period) == pytest.approx(
            F1 / 1.01, rel=1e-9)
    with pytest.raises(dco_lib.MeasurementFailed):
        dco_lib.latest_frequency(rising, falling, 0.1 * period, 0.9 * period)


def test_map_points_change_the_fine_code_once():
    print("dco: aux unit first, fine 127 up the bands, fine 0 down, wake-up code last")
    points = dco.map_points()
    assert points[0] == dco.AUX_CODE and points[-1] == dco.WAKE_CODE
    middle = points[1:-1]
    assert len(middle) == 2 * dco_lib.BANDS
    assert len(set(middle)) == len(middle)
    assert [point[0] for point in middle[:dco_lib.BANDS]] == list(range(dco_lib.BANDS))
    assert [point[0] for point in middle[dco_lib.BANDS:]] == list(reversed(range(dco_lib.BANDS)))
    fines = [point[1] for point in middle]
    assert sum(first != second for first, second in zip(fines, fines[1:])) == 1


def test_hold_end_takes_the_last_step_to_a_code():
    print("dco: end of the last step to fine 127, a setup hold left out")
    holds = [{"fine": 127, "from": 0, "frequency_end": 1.01e9},
             {"fine": 127, "from": None, "frequency_end": 1.03e9},
             {"fine": 0, "from": 127, "frequency_end": 0.99e9},
             {"fine": 127, "from": 0, "frequency_end": 1.02e9}]
    assert dco.hold_end(holds, 127) == 1.02e9
    assert dco.hold_end(holds, 0) == 0.99e9
    with pytest.raises(dco_lib.MeasurementFailed):
        dco.hold_end(holds, 64)
    with pytest.raises(dco_lib.MeasurementFailed):
        dco.hold_end(holds[1:2], 127)
