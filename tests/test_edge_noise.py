# Edge noise measurement tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import edge_noise  # noqa: E402
from loop_measure import MeasurementError  # noqa: E402

VDD = 1.8
FREQUENCY = np.logspace(6, 12, 25)


def single_pole(resistance, pole_hz, frequency=FREQUENCY):
    return resistance ** 2 / (1 + (frequency / pole_hz) ** 2)


def ramp(slopes, start=1e-9, step=1e-12, stop=6e-9):
    """Alternating rising and falling ramps between 0 and VDD with the given slopes (V/s), 1 ns apart."""
    time = np.arange(0, stop, step)
    corners, levels, level, at = [0.0], [0.0], 0.0, start
    for slope in slopes:
        corners += [at, at + VDD / slope]
        level = VDD - level
        levels += [VDD - level, level]
        at += VDD / slope + 1e-9
    return time, np.interp(time, corners, levels)


def write_spectrum(path, rows):
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n" + "".join(f" {' '.join(map(str, row))}\n" for row in rows))


def test_jitter_of_a_flat_current_into_one_pole():
    print("edge noise: flat current noise into a single pole, known jitter")
    white, resistance, pole_hz, slope = 2e-23, 20e3, 300e6, 25e9
    impedance2 = single_pole(resistance, pole_hz)
    variance, fitted, flicker, corner = edge_noise.noise_split(FREQUENCY, white * impedance2, impedance2)
    expected = white * resistance ** 2 * pole_hz * math.atan(edge_noise.POLE_SPAN)
    assert corner == pytest.approx(pole_hz, rel=0.03)
    assert fitted == pytest.approx(white, rel=1e-6)
    assert variance == pytest.approx(expected, rel=0.03)
    assert edge_noise.edge_jitter(variance, slope) == pytest.approx(math.sqrt(expected) / slope, rel=0.02)


def test_flicker_is_split_from_the_white_floor():
    print("edge noise: white floor and 1/f corner at 20 MHz")
    white, resistance, pole_hz = 2e-23, 20e3, 300e6
    impedance2 = single_pole(resistance, pole_hz)
    current = white * (1 + 20e6 / FREQUENCY)
    variance, fitted, flicker, _ = edge_noise.noise_split(FREQUENCY, current * impedance2, impedance2)
    expected = white * resistance ** 2 * pole_hz * math.atan(edge_noise.POLE_SPAN)
    assert fitted == pytest.approx(white, rel=0.05)
    assert flicker == pytest.approx(white * 20e6, rel=0.05)
    assert variance == pytest.approx(expected, rel=0.05)


def test_a_larger_pole_gives_more_noise():
    print("edge noise: the integral follows the pole in both orders")
    results = []
    for pole_hz in (200e6, 800e6):
        impedance2 = single_pole(10e3, pole_hz)
        results.append(edge_noise.noise_split(FREQUENCY, 1e-23 * impedance2, impedance2)[0])
    assert results[1] / results[0] == pytest.approx(4.0, rel=0.05)


def test_power_law_segments_integrate_exactly():
    print("edge noise: 1/f and 1/f^2 segments")
    frequency = np.array([1e6, 1e7, 1e8])
    assert edge_noise.power_law_integral(frequency, 1 / frequency) == pytest.approx(math.log(100), rel=1e-9)
    assert edge_noise.power_law_integral(frequency, 1 / frequency ** 2) == pytest.approx(1e-6 - 1e-8, rel=1e-9)


def test_slew_of_known_ramps():
    print("edge noise: slews of a 25 V/ns rise and a 10 V/ns fall")
    time, volts = ramp([25e9, 10e9])
    assert edge_noise.slew(time, volts, VDD / 2, True) == pytest.approx(25e9, rel=0.01)
    assert edge_noise.slew(time, volts, VDD / 2, False) == pytest.approx(10e9, rel=0.01)


def test_slew_takes_the_first_edge_after_the_time():
    print("edge noise: the second of two rises")
    time, volts = ramp([25e9, 10e9, 5e9])
    assert edge_noise.slew(time, volts, VDD / 2, True, after=2e-9) == pytest.approx(5e9, rel=0.01)
    with pytest.raises(MeasurementError):
        edge_noise.slew(time, volts, VDD / 2, True, after=5e-9)


def test_flat_waveform_has_no_slew():
    print("edge noise: a flat node must fail")
    time = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(MeasurementError):
        edge_noise.slew(time, np.full_like(time, 0.3), VDD / 2, True)


def test_zero_or_missing_slew_and_noise_fail():
    print("edge noise: zero slew, NaN slew, zero noise")
    for variance, slope in ((1e-6, 0.0), (1e-6, math.nan), (0.0, 1e10), (math.nan, 1e10)):
        with pytest.raises(MeasurementError):
            edge_noise.edge_jitter(variance, slope)


def test_garbled_noise_results_fail(tmp_path):
    print("edge noise: missing, empty, NaN, short and negative spectra")
    good = [(f, 1e-8 / (1 + f / 1e9), 1e-12) for f in FREQUENCY]
    cases = {
        "empty": [],
        "nan": good[:10] + [(good[10][0], math.nan, 1e-12)] + good[11:],
        "short": good[:5],
        "negative": good[:10] + [(good[10][0], -1e-8, 1e-12)] + good[11:],
        "falling frequency": good[:10] + [good[9]] + good[11:],
        "one column": [row[:2] for row in good],
    }
    with pytest.raises(MeasurementError):
        edge_noise.read_spectrum(tmp_path / "absent.txt", 2)
    for name, rows in cases.items():
        path = tmp_path / f"{name.replace(' ', '_')}.txt"
        write_spectrum(path, rows)
        with pytest.raises(MeasurementError):
            edge_noise.read_spectrum(path, 2)
    path = tmp_path / "good.txt"
    write_spectrum(path, good)
    frequency, output, current = edge_noise.read_spectrum(path, 2)
    assert len(frequency) == len(FREQUENCY) and output[0] < 1e-8


def test_impedance_that_never_falls_fails():
    print("edge noise: no pole inside the sweep")
    flat = np.full_like(FREQUENCY, 1e8)
    with pytest.raises(MeasurementError):
        edge_noise.noise_split(FREQUENCY, 1e-23 * flat, flat)
    late = single_pole(10e3, 3e11)
    with pytest.raises(MeasurementError):
        edge_noise.noise_split(FREQUENCY, 1e-23 * late, late)
