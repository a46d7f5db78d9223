# Jitter spectrum tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import jitter  # noqa: E402

RATE = 50e6
CARRIER = 1.1e9
SAMPLES = 2 ** 15


def modulated_errors(beta_rad, tone_hz, samples=SAMPLES):
    cycle = np.arange(samples)
    return beta_rad / (2 * math.pi * CARRIER) * np.sin(2 * math.pi * tone_hz * cycle / RATE + 0.3)


def white_errors(sigma_s, seed=1, samples=SAMPLES):
    return np.random.default_rng(seed).normal(0.0, sigma_s, samples)


def test_phase_modulation_gives_its_rms_jitter_in_band():
    print("0.01 rad of phase at 1 MHz on 1.1 GHz: 1.023 ps rms")
    frequency, psd = jitter.time_error_psd(modulated_errors(0.01, 1e6), RATE)
    expected = 0.01 / (2 * math.pi * CARRIER * math.sqrt(2))
    assert jitter.rms_jitter_s(frequency, psd) == pytest.approx(expected, rel=0.02)

    # check the phase integral in rad^2
    phase = jitter.phase_psd(psd, CARRIER)
    assert jitter.integrate(frequency, phase, 10e3, 25e6) == pytest.approx(0.01 ** 2 / 2, rel=0.04)


@pytest.mark.parametrize("low, high", [(10e3, 500e3), (2e6, 25e6)])
def test_phase_modulation_leaves_other_bands_quiet(low, high):
    print(f"1 MHz tone seen from {low:g} to {high:g} Hz: under 1 % of its jitter")
    frequency, psd = jitter.time_error_psd(modulated_errors(0.01, 1e6), RATE)
    tone = jitter.rms_jitter_s(frequency, psd)
    assert jitter.rms_jitter_s(frequency, psd, low, high) < 0.01 * tone


def test_white_time_error_has_its_one_sided_level():
    print("2 ps rms white at 50 MHz: 2 sigma^2 / rate per Hz")
    sigma = 2e-12
    frequency, psd = jitter.time_error_psd(white_errors(sigma), RATE)
    assert frequency[-1] == pytest.approx(RATE / 2)
    assert frequency[0] > 0
    assert np.mean(psd[1:-1]) == pytest.approx(2 * sigma ** 2 / RATE, rel=0.03)
    assert jitter.rms_jitter_s(frequency, psd) == pytest.approx(sigma * math.sqrt(1 - 10e3 / 25e6), rel=0.02)

    # check half the band holds half the power
    assert jitter.integrate(frequency, psd, frequency[0], RATE / 4) == pytest.approx(sigma ** 2 / 2, rel=0.04)


def test_offset_and_drift_are_removed():
    print("white jitter with a 5 ns offset and a 1 ns drift: same rms")
    errors = white_errors(2e-12, seed=3)
    frequency, psd = jitter.time_error_psd(errors, RATE)
    drifting = errors + 5e-9 + 1e-9 * np.arange(SAMPLES) / SAMPLES
    frequency, drifted = jitter.time_error_psd(drifting, RATE)
    assert jitter.rms_jitter_s(frequency, drifted) == pytest.approx(jitter.rms_jitter_s(frequency, psd), rel=1e-3)


@pytest.mark.parametrize("exponent", [0, -1, -2, -3])
def test_power_law_integral(exponent):
    print(f"1e-20 f^{exponent} from 15 kHz to 25 MHz")
    frequency = np.logspace(3, 8, 2001)
    psd = 1e-20 * frequency ** exponent
    low, high = 15e3, 25e6
    if exponent == -1:
        expected = 1e-20 * math.log(high / low)
    else:
        expected = 1e-20 * (high ** (exponent + 1) - low ** (exponent + 1)) / (exponent + 1)
    assert jitter.integrate(frequency, psd, low, high) == pytest.approx(expected, rel=1e-3)


def test_band_ends_are_interpolated_in_log_log():
    print("f^-2 on a decade grid: 3 kHz read as 1 / 9e6")
    frequency = np.array([1e3, 1e4, 1e5])
    assert jitter.value_at(frequency, frequency ** -2.0, 3e3) == pytest.approx(3e3 ** -2.0, rel=1e-9)
    assert jitter.value_at(frequency, frequency ** -2.0, 1e4) == pytest.approx(1e-8, rel=1e-12)


def test_phase_and_ssb_conversions():
    print("1 ps^2/Hz at 1.1 GHz; 2e-10 rad^2/Hz is -100 dBc/Hz")
    assert jitter.phase_psd(1e-24, CARRIER) == pytest.approx((2 * math.pi * CARRIER) ** 2 * 1e-24)
    assert jitter.ssb_dbc(2e-10) == pytest.approx(-100.0)
    assert jitter.ssb_dbc(np.array([2e-8, 2e-12])) == pytest.approx([-80.0, -120.0])


GRID = np.logspace(3, 8, 51)
FLAT = np.full(51, 1e-30)


@pytest.mark.parametrize("case, frequency, psd, low, high", [
    ("low end below the data", GRID, FLAT, 500.0, 1e6),
    ("high end above the data", GRID, FLAT, 1e4, 2e8),
    ("empty band", GRID, FLAT, 1e6, 1e6),
    ("reversed band", GRID, FLAT, 1e6, 1e4),
    ("NaN in the band", GRID, FLAT, float("nan"), 1e6),
    ("NaN frequency", np.where(np.arange(51) == 20, np.nan, GRID), FLAT, 1e4, 1e6),
    ("NaN PSD", GRID, np.where(np.arange(51) == 20, np.nan, FLAT), 1e4, 1e6),
    ("empty input", np.array([]), np.array([]), 1e4, 1e6),
    ("unsorted frequencies", GRID[::-1], FLAT, 1e4, 1e6),
    ("repeated frequency", np.sort(np.append(GRID[:-1], GRID[10])), FLAT, 1e4, 1e6),
    ("negative PSD", GRID, -FLAT, 1e4, 1e6),
    ("unequal lengths", GRID, FLAT[:-1], 1e4, 1e6),
])
def test_integrate_refuses_bad_input(case, frequency, psd, low, high):
    print(f"integrate fails: {case}")
    with pytest.raises(ValueError):
        jitter.integrate(frequency, psd, low, high)


@pytest.mark.parametrize("case, errors, rate", [
    ("empty series", np.array([]), RATE),
    ("NaN error", np.where(np.arange(1000) == 7, np.nan, 0.0), RATE),
    ("too few samples", np.zeros(20), RATE),
    ("zero rate", np.zeros(1000), 0.0),
])
def test_time_error_psd_refuses_bad_input(case, errors, rate):
    print(f"time_error_psd fails: {case}")
    with pytest.raises(ValueError):
        jitter.time_error_psd(errors, rate)


def test_short_run_cannot_reach_the_band():
    print("2000 cycles at 50 MHz resolve 22 kHz, so 10 kHz is outside the data")
    frequency, psd = jitter.time_error_psd(white_errors(1e-12, samples=2000), RATE)
    with pytest.raises(ValueError):
        jitter.rms_jitter_s(frequency, psd)
