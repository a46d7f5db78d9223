# DCO measurement tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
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
