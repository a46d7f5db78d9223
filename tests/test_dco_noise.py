# DCO noise estimate tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_noise  # noqa: E402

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


def test_phase_noise_of_known_frequency_noise():
    print("dco noise: L(1 MHz) from white and flicker frequency noise")
    assert dco_noise.phase_noise_dbc(2e12 * 1e-10, 0.0) == pytest.approx(-100.0, abs=1e-9)
    assert dco_noise.phase_noise_dbc(0.0, 2e18 * 1e-9) == pytest.approx(-90.0, abs=1e-9)
    assert dco_noise.phase_noise_dbc(100.0, 1e8) == pytest.approx(10 * math.log10(200.0 / 2e12), abs=1e-9)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.phase_noise_dbc(float("nan"), 1e8)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.phase_noise_dbc(-1.0, 0.0)


def test_fit_of_white_and_flicker():
    print("dco noise: h0 and h1 back from h0 + h1 / f, parts adding up")
    frequency = np.logspace(4, 8, 13)
    white, flicker = 150.0, 3e9
    found = dco_noise.fit_frequency_noise(frequency, white + flicker / frequency)
    assert found == pytest.approx((white, flicker), rel=1e-9)
    parts = [dco_noise.fit_frequency_noise(frequency, psd, weights_psd=white + flicker / frequency)
             for psd in (np.full(13, white), flicker / frequency)]
    assert parts[0] == pytest.approx((white, 0.0), abs=1e-6)
    assert parts[1] == pytest.approx((0.0, flicker), rel=1e-9)
    bad = white + flicker / frequency
    bad[3] = np.nan
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.fit_frequency_noise(frequency, bad)
    with pytest.raises(dco_noise.EstimateFailed):
        dco_noise.fit_frequency_noise(frequency[:2], bad[:2])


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
