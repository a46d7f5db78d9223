# Noise budget tests
import json
import math
import sys
import time
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import jitter  # noqa: E402
import model_lib  # noqa: E402
import noise_budget as budget  # noqa: E402

REF = 50e6
RATIO = 22
CARRIER = RATIO * REF
TAU = 33e-12
G = 0.26
KP = 0.215 / G
KI = KP / 32
SHARE = 0.52
EDGES = {"reference_s": 0.4e-12, "tdc_start_s": 0.3e-12, "tdc_stop_s": 0.3e-12, "retime_s": 0.2e-12,
         "prescaler_s": 0.3e-12}


SPECTRUM_HZ = np.logspace(4, 8, 13)


def dco_spectrum(**sources):
    """A DCO estimate's spectrum by source, by default white 600 Hz^2/Hz and flicker 6e8 / f."""
    sources = sources or {"ring": np.full(13, 600.0), "bias": 6e8 / SPECTRUM_HZ}
    return {"spectrum": {"frequency_hz": SPECTRUM_HZ.tolist(),
                         "frequency_noise_hz2": {name: np.asarray(psd).tolist() for name, psd in sources.items()}}}


def noise_file(**changes):
    frequency = np.logspace(3, math.log10(25e6), 200)
    noise = {"corner": "tt", "carrier_hz": CARRIER, "ref_hz": REF, "ratio": RATIO, "tau_s": TAU,
             "fine_hz_per_lsb": 0.43e6, "true_g": G, "trim_g": G, "kp": KP, "ki": KI, "effective_g": G,
             "old_share": SHARE, "dco": dco_spectrum(),
             "edges": dict(EDGES, method={key: "estimate" for key in EDGES}), "jitter_ps": 7.0,
             "model_psd": {"frequency_hz": frequency.tolist(), "phase_rad2_per_hz": (1e-9 * np.ones(200)).tolist()}}
    noise.update(changes)
    return noise


def write(tmp_path, noise):
    path = tmp_path / "noise.json"
    path.write_text(noise if isinstance(noise, str) else json.dumps(noise))
    return path


def loop(frequency, share=SHARE):
    return model_lib.open_loop(np.asarray(frequency, dtype=float), G, KP, KI, share)


def test_transfer_functions_at_dc():
    print("1 Hz: high-pass near 0, low-pass near N")
    gain = loop([1.0])
    assert budget.highpass(gain)[0] < 1e-9
    assert math.sqrt(budget.lowpass(gain, RATIO)[0]) == pytest.approx(RATIO, rel=1e-6)


def test_transfer_functions_far_above_the_bandwidth():
    print("Nyquist with an even share: L = 0, so high-pass 1 and low-pass 0")
    gain = loop([REF / 2], share=0.5)
    assert budget.highpass(gain)[0] == pytest.approx(1.0, rel=1e-9)
    assert budget.lowpass(gain, RATIO)[0] < 1e-20


@pytest.mark.parametrize("gain, high, low", [(1.0, 0.25, 0.25), (1j, 0.5, 0.5), (3.0, 1 / 16, 9 / 16)])
def test_transfer_functions_of_known_gains(gain, high, low):
    print(f"L = {gain}: high-pass {high}, low-pass {low} N^2")
    assert budget.highpass(gain) == pytest.approx(high)
    assert budget.lowpass(gain, RATIO) == pytest.approx(low * RATIO ** 2)


def test_tdc_quantization_is_tau_squared_over_twelve():
    print("33 ps mid-rise quantizer: 9.53 ps rms over the whole band")
    level = budget.tdc_time_psd(TAU, REF)
    assert math.sqrt(level * REF / 2) == pytest.approx(TAU / math.sqrt(12), rel=1e-12)

    # compare a real mid-rise quantizer's error spectrum
    values = np.random.default_rng(2).uniform(-20 * TAU, 20 * TAU, 2 ** 15)
    errors = values - TAU * (np.floor(values / TAU) + 0.5)
    frequency, psd = jitter.time_error_psd(errors, REF)
    assert np.mean(psd) == pytest.approx(level, rel=0.03)


def test_fine_quantization_level():
    print("0.43 MHz per LSB: K^2 / (6 fr) (2 pi / fr)^2, flat in phase, at 10 kHz; sinc^2 and 4 sin^2 at 25 MHz")
    low = budget.fine_phase_psd(10e3, 0.43e6, REF)
    assert low == pytest.approx(0.43e6 ** 2 / (6 * REF) * (2 * math.pi / REF) ** 2, rel=1e-3)
    high = budget.fine_phase_psd(25e6, 0.43e6, REF)
    assert high == pytest.approx(0.43e6 ** 2 / (6 * REF) * 4 * (2 / math.pi) ** 2 / 25e6 ** 2, rel=1e-9)


def test_dco_phase_psd_matches_its_ssb_figure():
    print("S_f 600 + 6e8 / f at the estimate's points: L(1 MHz) = 10 log10(S_f / (2 f^2)), and between points")
    phase = budget.dco_phase_psd([1e6], SPECTRUM_HZ, 600.0 + 6e8 / SPECTRUM_HZ)
    assert jitter.ssb_dbc(phase)[0] == pytest.approx(10 * math.log10(1200 / 2e12))
    between = budget.dco_phase_psd([3e5], SPECTRUM_HZ, 6e8 / SPECTRUM_HZ)
    assert between[0] == pytest.approx(6e8 / 3e5 / 9e10, rel=1e-9)
    assert budget.dco_phase_psd([3e5], SPECTRUM_HZ, np.zeros(13))[0] == 0.0
    with pytest.raises(budget.BudgetError):
        budget.dco_phase_psd([1e3], SPECTRUM_HZ, 6e8 / SPECTRUM_HZ)


def test_dco_sources_each_get_a_row():
    print("DCO sources ring and bias: one budget row each, and 6e8 / f at four times the level gives twice the jitter")
    table, _ = budget.budget_table(budget.check_noise(noise_file()))
    assert {"dco_ring", "dco_bias"} <= set(table)
    louder = noise_file(dco=dco_spectrum(ring=np.full(13, 600.0), bias=4 * 6e8 / SPECTRUM_HZ))
    assert budget.budget_table(budget.check_noise(louder))[0]["dco_bias"] == pytest.approx(2 * table["dco_bias"])


def test_white_edge_and_divider_phase():
    print("1 ps white a cycle at 50 MHz: 2e-24 / 50e6 s^2/Hz; 2 pi fr to phase")
    level = budget.white_time_psd(1e-12, REF)
    assert level == pytest.approx(4e-32)
    assert budget.divider_phase_psd(level, REF) == pytest.approx((2 * math.pi * REF) ** 2 * 4e-32)


def test_budget_matches_a_sampled_loop_simulation():
    print("white reference jitter through a simulated sampled loop: budget within 5 %")
    cycles = 2 ** 15
    rng = np.random.default_rng(4)
    reference = rng.normal(0, 1e-12, cycles)
    output = np.empty(cycles)
    phase, total, last = 0.0, 0.0, 0.0
    for k in range(cycles):
        output[k] = phase
        error = (phase - reference[k]) / TAU
        total += KI * error
        code = KP * error + total
        phase -= G * TAU * (SHARE * last + (1 - SHARE) * code)
        last = code
    frequency, psd = jitter.time_error_psd(output, REF)
    simulated = jitter.rms_jitter_s(frequency, psd) * 1e12

    # budget the same source alone
    edges = {key: 0.0 for key in EDGES}
    edges["reference_s"] = 1e-12
    quiet = noise_file(dco=dco_spectrum(ring=np.zeros(13)), edges=edges, tau_s=1e-30, fine_hz_per_lsb=1e-30)
    table, _ = budget.budget_table(budget.check_noise(quiet))
    assert table["edge_reference"] == pytest.approx(simulated, rel=0.05)
    assert table["total"] == pytest.approx(simulated, rel=0.05)


def test_total_is_the_root_sum_of_squares():
    print("total = RSS of the sources")
    table, spectra = budget.budget_table(budget.check_noise(noise_file()))
    sources = [value for name, value in table.items() if name != "total"]
    assert table["total"] == pytest.approx(math.sqrt(sum(value ** 2 for value in sources)))
    assert len(spectra) == len(sources)


def test_log_average_keeps_a_power_law():
    print("f^-2 averaged in 20 bins a decade: within 3 % of the law at each bin's centre")
    frequency = np.arange(1, 100001) * 1e3
    centres, means = budget.log_average(frequency, frequency ** -2.0)
    assert np.all(np.diff(centres) > 0) and centres[-1] > 0.9 * frequency[-1]
    assert means * centres ** 2 == pytest.approx(np.ones(len(centres)), rel=0.03)


@pytest.mark.parametrize("total, model, agree", [(8.0, 7.0, True), (7.0, 8.0, True), (10.0, 7.0, False),
                                                 (5.0, 7.0, False)])
def test_agreement_both_ways(total, model, agree):
    print(f"budget {total} ps against model {model} ps: agree {agree}")
    ratio, agreed = budget.compare(total, model)
    assert ratio == pytest.approx(total / model)
    assert agreed == agree


def test_missing_noise_file_fails(tmp_path):
    print("no noise.json")
    with pytest.raises(budget.BudgetError):
        budget.read_noise(tmp_path / "noise.json")
    with pytest.raises(budget.BudgetError):
        budget.find_noise(tmp_path, time.time())


def test_noise_file_older_than_the_run_fails(tmp_path):
    print("noise.json from an older run")
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    write(folder, noise_file())
    assert budget.find_noise(tmp_path, time.time() - 60) == folder / "noise.json"
    with pytest.raises(budget.BudgetError):
        budget.find_noise(tmp_path, time.time() + 60)


@pytest.mark.parametrize("case, content", [
    ("not JSON", '{"carrier_hz": 1.1e9,'),
    ("a list", "[1, 2]"),
    ("no tau", {key: value for key, value in noise_file().items() if key != "tau_s"}),
    ("NaN gain", noise_file(effective_g=float("nan"))),
    ("text gain", noise_file(kp="0.8")),
    ("negative tau", noise_file(tau_s=-33e-12)),
    ("share above 1", noise_file(old_share=1.5)),
    ("other reference", noise_file(ref_hz=40e6)),
    ("carrier off N fr", noise_file(carrier_hz=1.0e9)),
    ("no DCO spectrum", noise_file(dco={"white_hz2": 600.0})),
    ("DCO spectrum of no source", noise_file(dco={"spectrum": {"frequency_hz": SPECTRUM_HZ.tolist(),
                                                              "frequency_noise_hz2": {}}})),
    ("short DCO source", noise_file(dco=dco_spectrum(ring=np.full(12, 600.0)))),
    ("negative DCO source", noise_file(dco=dco_spectrum(ring=np.full(13, -600.0)))),
    ("NaN DCO source", noise_file(dco=dco_spectrum(ring=np.full(13, np.nan)))),
    ("no retime edge", noise_file(edges={key: value for key, value in EDGES.items() if key != "retime_s"})),
    ("no model spectrum", noise_file(model_psd=None)),
    ("short model spectrum", noise_file(model_psd={"frequency_hz": [1e3, 1e4], "phase_rad2_per_hz": [1e-9]})),
    ("unsorted model spectrum", noise_file(model_psd={"frequency_hz": [1e4, 1e3], "phase_rad2_per_hz": [1e-9, 1e-9]})),
])
def test_garbled_noise_file_fails(tmp_path, case, content):
    print(f"garbled noise.json: {case}")
    with pytest.raises(budget.BudgetError):
        budget.read_noise(write(tmp_path, content))
