# DCO noise estimate tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_noise  # noqa: E402
import model_lib  # noqa: E402

PERIOD = 1.0e-9
SHARE = 0.01
Q_MAX = 150e-15


def known_isf(phase):
    """A ring-like ISF with a large negative mean, in units of q_max."""
    return -0.35 + 0.6 * np.sin(2 * np.pi * phase) + 0.2 * np.cos(4 * np.pi * phase)


def kicked_edges(kicks, isf=known_isf, count=120, bump=60e-15, noise=0.0, seed=1):
    """Alternating crossings of an ideal oscillator that each kick shifts by its known phase change.

    The record carries a five-cycle load pattern, a slow drift and, on the
    first crossing after each kick, a recovery bump that the fit must skip."""
    half = np.arange(count)
    rises = half % 2 == 0
    pattern = 40e-15 * np.sin(2 * np.pi * half / 10) + 15e-15 * (half % 10 == 3)
    edges = 0.3e-9 + half * PERIOD / 2 + pattern + 30e-15 * (half / count) ** 2 * count / 10
    for kick in kicks:
        phase = ((kick - edges[rises & (edges < kick)][-1]) / PERIOD) % 1
        later = edges > kick
        edges[later] -= isf(phase) * SHARE / (2 * np.pi) * PERIOD
        edges[np.argmax(later)] += bump
    edges += np.random.default_rng(seed).normal(0, noise, count)
    return edges, rises


def extracted(kicks, edges, rises):
    shifts, residual = dco_noise.kick_shifts(edges, rises, kicks, PERIOD)
    phases = dco_noise.kick_phases(edges, rises, kicks, PERIOD)
    return phases, dco_noise.sensitivity(shifts, SHARE * Q_MAX, PERIOD) * Q_MAX, residual


def test_kick_phases_each_come_once():
    print("dco noise: 20 kicks at 2.35 cycles visit 20 phases")
    kicks = dco_noise.kick_times(1e-9, PERIOD, kicks=20, cycles=2, stride=7)
    phases = np.sort(((kicks - 1e-9) / PERIOD) % 1)
    assert np.allclose(phases, (np.arange(20) + 0.5) / 20)
    assert np.diff(kicks).min() == pytest.approx(2.35 * PERIOD)
    with pytest.raises(ValueError):
        dco_noise.kick_times(1e-9, PERIOD, kicks=20, stride=5)


def test_isf_of_a_known_oscillator():
    print("dco noise: ISF from kicked edges, with pattern, drift and recovery bumps")
    kicks = dco_noise.kick_times(2.6e-9, PERIOD, kicks=20, cycles=2, stride=7)
    edges, rises = kicked_edges(kicks, noise=0.5e-15)
    phases, isf, residual = extracted(kicks, edges, rises)
    assert residual < 1e-15
    assert np.allclose(isf, known_isf(phases), atol=0.01)

    # compare rms and mean with the curve's own
    rms, mean = dco_noise.isf_summary(phases, isf)
    assert rms == pytest.approx(math.sqrt(0.35 ** 2 + 0.6 ** 2 / 2 + 0.2 ** 2 / 2), rel=0.02)
    assert mean == pytest.approx(-0.35, abs=0.01)


def test_isf_sign_follows_the_shift():
    print("dco noise: an advancing kick gives a positive ISF, a delaying one a negative")
    kicks = dco_noise.kick_times(2.6e-9, PERIOD, kicks=20, cycles=2, stride=7)
    for sign in (1, -1):
        edges, rises = kicked_edges(kicks, isf=lambda phase: sign * (0.5 + 0 * phase))
        _, isf, _ = extracted(kicks, edges, rises)
        assert np.allclose(isf, sign * 0.5, atol=0.005)


def test_kick_fit_rejects_garbled_records():
    print("dco noise: no edges, too few kicks or a NaN fail")
    kicks = dco_noise.kick_times(2.6e-9, PERIOD, kicks=20, cycles=2, stride=7)
    edges, rises = kicked_edges(kicks)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.kick_shifts(edges[:0], rises[:0], kicks, PERIOD)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.kick_shifts(edges[:20], rises[:20], kicks, PERIOD)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.kick_shifts(edges, rises, kicks[:0], PERIOD)
    crowded = dco_noise.kick_times(2.6e-9, PERIOD, kicks=20, cycles=0, stride=7)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.kick_shifts(edges, rises, crowded, PERIOD)
    broken = edges.copy()
    broken[40] = np.nan
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.kick_shifts(broken, rises, kicks, PERIOD)
    time = np.linspace(0, 10e-9, 2001)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.crossings(time, np.ones_like(time))

    # refuse an ISF from too few kicks or from one half of the cycle
    phases, isf, _ = extracted(kicks, edges, rises)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.isf_summary(phases[:12], isf[:12])
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.isf_summary(phases / 2, isf)


def test_phase_noise_read_from_the_spectrum():
    print("dco noise: L(1 MHz) read from white and from flicker frequency noise")
    frequency = np.logspace(4, 8, 13)
    assert dco_noise.phase_noise_dbc(frequency, np.full(13, 2e12 * 1e-10)) == pytest.approx(-100.0, abs=1e-9)
    assert dco_noise.phase_noise_dbc(frequency, 2e18 * 1e-9 / frequency) == pytest.approx(-90.0, abs=1e-9)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.phase_noise_dbc(frequency, np.full(13, np.nan))
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.phase_noise_dbc(frequency[7:], np.full(6, 100.0))


def test_nonnegative_least_squares_of_known_problems():
    print("dco noise: nonnegative least squares holds a level at zero where the free fit goes negative")
    assert dco_noise.nonnegative_least_squares(np.eye(3), [1.0, -2.0, 3.0]) == pytest.approx([1.0, 0.0, 3.0])
    falling = np.array([[1.0, 1.0], [1.0, 2.0], [1.0, 3.0]])
    assert dco_noise.nonnegative_least_squares(falling, [3.0, 2.0, 1.0]) == pytest.approx([2.0, 0.0])
    assert dco_noise.nonnegative_least_squares(falling, [2.0, 3.0, 4.0]) == pytest.approx([1.0, 1.0])


# analysis points of the estimate
POINTS_HZ = np.logspace(4, 8, 13)
WHITE = 150.0
FLICKER = 3e9


def filtered_flicker(frequency, level=3e11, corner=80e3):
    """A mirror's flicker through a first-order gate filter, A / (f (1 + (f / fc)^2))."""
    return level / (frequency * (1 + (frequency / corner) ** 2))


def highpass_jitter_ps(frequency, psd, carrier=1.1e9):
    """Rms jitter (ps) from 10 kHz to 25 MHz of S_f through the loop's high-pass at KP G = 0.215 and KI = KP / 32."""
    loop = model_lib.open_loop(frequency, 1.0, 0.215, 0.215 / 32, 0.55)
    phase = psd / frequency ** 2 * np.abs(1 / (1 + loop)) ** 2
    area = np.sum((phase[1:] + phase[:-1]) / 2 * np.diff(frequency))
    return 1e12 * math.sqrt(area) / (2 * math.pi * carrier)


def test_generator_follows_first_order_filtered_flicker():
    print("dco noise: the generator follows flicker shaped by a first-order filter, which h0 + h1 / f under-reads")
    spectrum = WHITE + FLICKER / POINTS_HZ + filtered_flicker(POINTS_HZ)
    generator = dco_noise.fit_generator(POINTS_HZ, spectrum)
    assert generator["error_db"] < 0.5
    assert len(generator["corners_hz"]) == len(generator["filtered_hz2"]) == dco_noise.GENERATOR_SOURCES
    assert min(generator["variances_hz2"] + generator["filtered_hz2"]) >= 0 and generator["white_hz2"] >= 0

    # jitter of the exact spectrum against the generator's and against a fit of h0 + h1 / f
    band = np.geomspace(10e3, 25e6, 4000)
    exact = highpass_jitter_ps(band, WHITE + FLICKER / band + filtered_flicker(band))
    fitted = dco_noise.generator_psd(band, generator["white_hz2"], generator["corners_hz"], generator["variances_hz2"],
                                     generator["filtered_hz2"])
    assert highpass_jitter_ps(band, fitted) == pytest.approx(exact, rel=0.03)
    inside = POINTS_HZ <= 25e6
    columns = np.array([1 / spectrum[inside], 1 / (POINTS_HZ[inside] * spectrum[inside])]).T
    white, flicker = np.linalg.lstsq(columns, np.ones(inside.sum()), rcond=None)[0]
    assert highpass_jitter_ps(band, white + flicker / band) < 0.8 * exact


def test_generator_of_white_and_flicker():
    print("dco noise: the generator follows h0 + h1 / f and h1 / f alone within 0.5 dB")
    generator = dco_noise.fit_generator(POINTS_HZ, WHITE + FLICKER / POINTS_HZ)
    assert generator["error_db"] < 0.5
    assert 0.5 * WHITE < generator["white_hz2"] < WHITE + FLICKER / 25e6
    flicker_only = dco_noise.fit_generator(POINTS_HZ, FLICKER / POINTS_HZ)
    assert flicker_only["error_db"] < 0.5


@pytest.mark.parametrize("case", ["nan", "negative", "zero", "short", "unsorted"])
def test_generator_fit_rejects_garbled_spectra(case):
    print(f"dco noise: a garbled spectrum ({case}) fails the generator fit")
    frequency = POINTS_HZ.copy()
    spectrum = WHITE + FLICKER / frequency
    if case == "nan":
        spectrum[4] = np.nan
    elif case == "negative":
        spectrum[4] = -1.0
    elif case == "zero":
        spectrum[4] = 0.0
    elif case == "short":
        frequency, spectrum = frequency[5:], spectrum[5:]
    else:
        frequency[[3, 4]] = frequency[[4, 3]]
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.fit_generator(frequency, spectrum)


def test_ring_noise_from_node_noise_and_isf():
    print("dco noise: h0 and h1 from cyclostationary node noise and a known ISF")
    points = 16
    frequency = np.array([1e4, 1e6, 1e8])
    phase = np.arange(points) / points
    gain = 3e12 * np.where(phase < 0.5, 1.0, -1.0)
    white = 1e-22
    flicker = 1e-16 / frequency

    # white in the first half only, steady flicker
    spectra = [{"node": {"device": (np.full(3, white if p < 0.5 else 0.0) + flicker, flicker)}} for p in phase]
    psd = dco_noise.ring_frequency_noise(spectra, {"node": gain}, frequency)
    expected_white = 0.5 * (3e12) ** 2 * white / (4 * math.pi ** 2)
    assert psd[-1] == pytest.approx(expected_white, rel=1e-6)

    # cancel flicker with opposite halves, keep it with one sign
    assert psd[0] == pytest.approx(expected_white, rel=1e-6)
    steady = dco_noise.ring_frequency_noise(spectra, {"node": np.abs(gain)}, frequency)
    assert steady[0] - expected_white == pytest.approx((3e12) ** 2 * flicker[0] / (4 * math.pi ** 2), rel=1e-6)
    flipped = dco_noise.ring_frequency_noise(spectra, {"node": -np.abs(gain)}, frequency)
    assert flipped == pytest.approx(steady, rel=1e-9)


def test_raw_reader_reads_ascii_and_rejects_garbled_files(tmp_path):
    print("dco noise: raw files, whole and garbled")
    text = ("Title: test\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
            "Variables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\n"
            "Values:\n0\t1e4\n\t2e-11\n1\t1e5\n\t1e-11\n")
    good = tmp_path / "good.raw"
    good.write_text(text)
    table = dco_noise.read_raw(good)
    assert np.allclose(table["frequency"], [1e4, 1e5])
    assert np.allclose(table["onoise_spectrum"], [2e-11, 1e-11])
    short = tmp_path / "short.raw"
    short.write_text(text[:-10])
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.read_raw(short)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.read_raw(tmp_path / "missing.raw")


def test_device_spectra_must_add_up():
    print("dco noise: generators that miss part of the output fail")
    table = {"frequency": np.array([1e4, 1e6]), "onoise_spectrum": np.array([5e-11, 5e-12]),
             "onoise.m.x1.n": np.array([3e-11, 3e-12]), "onoise.m.x1.n.1overf": np.array([2e-11, 2e-13]),
             "onoise_r.x2.rbody": np.array([4e-11, 4e-12]), "onoise_r.x2.rbody_1overf": np.array([0.0, 0.0])}
    spectra = dco_noise.device_spectra(table)
    assert set(spectra) == {"m.x1.n", "r.x2.rbody"}
    assert np.allclose(spectra["m.x1.n"][1], [4e-22, 4e-26])
    table["onoise_spectrum"] = np.array([7e-11, 5e-12])
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.device_spectra(table)


def test_node_delays_and_shifted_isf():
    print("dco noise: node delays from the quiet cycles, wrapped into one cycle")
    time = np.linspace(0, 3 * PERIOD, 6001)
    delays = {"stage1_p": 0.662, "ckv_p": 0.999, "ckv_n": 0.001, "tail": 0.3}
    record = {"time": time}
    for node, delay in delays.items():
        record[node] = 1.1 + 0.6 * np.sin(2 * np.pi * (time / PERIOD - delay))
    found = dco_noise.node_delays(record, 2 * PERIOD, 3 * PERIOD, nodes=list(delays))
    for node, delay in delays.items():
        assert (found[node] - delay + 0.5) % 1 - 0.5 == pytest.approx(0, abs=1e-3)

    # shift a node by half a cycle
    phases = (np.arange(20) + 0.5) / 20
    shifted = dco_noise.periodic_interpolate(phases, known_isf(phases), np.array([0.3, 0.8]) - 0.5)
    assert shifted == pytest.approx(known_isf(np.array([0.8, 0.3])), abs=0.02)
    record["stage1_p"] = np.full(len(time), 1.1)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.node_delays(record, 2 * PERIOD, 3 * PERIOD, nodes=["stage1_p"])
