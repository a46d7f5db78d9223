# Model noise measurement tests
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import dco_noise  # noqa: E402
import jitter  # noqa: E402
import model_lib  # noqa: E402
import pll  # noqa: E402
from test_model_run import load_blocks  # noqa: E402

RATE_HZ = 550e6
TONES = np.array(pll.TONES_HZ)
AMPLITUDE_S = 2.5e-12
ORIGIN_S = 3e-6


def dco_estimate(white=150.0, flicker=3e9, filtered=0.0, corner=80e3):
    """A DCO noise estimate whose generator follows white + flicker / f + filtered / (f (1 + (f / corner)^2))."""
    frequency = np.logspace(4, 8, 13)
    spectrum = white + flicker / frequency + filtered / (frequency * (1 + (frequency / corner) ** 2))
    generator = dco_noise.fit_generator(frequency, spectrum)
    return {"carrier_hz": 1.1e9, "white_hz2": generator["white_hz2"], "corners_hz": generator["corners_hz"],
            "variances_hz2": generator["variances_hz2"], "filtered_hz2": generator["filtered_hz2"],
            "fit_error_db": generator["error_db"]}


def first_order(bandwidth_hz):
    return lambda frequency: 1 / (1 + 1j * frequency / bandwidth_hz)


def second_order(natural_hz, damping=0.8):
    def transfer(frequency):
        s = 2j * math.pi * frequency
        w = 2 * math.pi * natural_hz
        return (2 * damping * w * s + w ** 2) / (s ** 2 + 2 * damping * w * s + w ** 2)
    return transfer


def tone_series(transfer, noise_s=0.0, cycles=pll.TONE_CYCLES, seed=3):
    """Output edge times and time errors of a loop answering the tones through transfer."""
    times = ORIGIN_S + np.arange(int(cycles * model_lib.REF_PERIOD * RATE_HZ)) / RATE_HZ
    errors = 4e-12 + 1e-7 * (times - ORIGIN_S)
    for tone in TONES:
        value = transfer(tone)
        errors = errors + AMPLITUDE_S * abs(value) * np.sin(2 * math.pi * tone * (times - ORIGIN_S) + np.angle(value))
    errors = errors + noise_s * np.random.default_rng(seed).standard_normal(len(times))
    return times, errors


def exact_bandwidth(transfer):
    frequency = np.geomspace(1e5, 1e8, 400000)
    return frequency[np.nonzero(np.abs(transfer(frequency)) < 2 ** -0.5)[0][0]]


@pytest.mark.parametrize("loop", [first_order(1.8e6), first_order(3.0e6), second_order(1.0e6), second_order(1.6e6)])
def test_tones_give_the_transfer_and_bandwidth(loop):
    print("tones: a known closed loop's transfer and -3 dB point from its answer to four tones")
    times, errors = tone_series(loop, noise_s=0.5e-12)
    transfer = model_lib.tone_transfer(times, errors, TONES, AMPLITUDE_S, ORIGIN_S)
    expected = loop(TONES)
    assert np.all(np.abs(np.abs(transfer) / np.abs(expected) - 1) < 0.01)
    assert np.all(np.angle(transfer) < 0)
    assert np.degrees(np.angle(transfer)) == pytest.approx(np.degrees(np.angle(expected)), abs=1.0)
    bandwidth = model_lib.bandwidth_from_tones(TONES, transfer)
    assert bandwidth == pytest.approx(exact_bandwidth(loop), rel=0.01)


def test_a_lead_reads_as_a_positive_angle():
    print("tones: a loop that leads gives the opposite angle")
    loop = first_order(2.5e6)
    times, errors = tone_series(lambda frequency: np.conj(loop(frequency)))
    transfer = model_lib.tone_transfer(times, errors, TONES, AMPLITUDE_S, ORIGIN_S)
    assert np.all(np.angle(transfer) > 0)


def test_tones_outside_the_bandwidth_fail():
    print("tones: a -3 dB point beyond the tones, or below them, fails")
    for bandwidth in (20e6, 0.3e6):
        with pytest.raises(model_lib.ModelError):
            model_lib.bandwidth_from_tones(TONES, first_order(bandwidth)(TONES))


@pytest.mark.parametrize("tones, transfer", [
    (TONES[::-1], first_order(2.5e6)(TONES)),                      # falling tones
    (TONES, first_order(2.5e6)(TONES)[:-1]),                       # one value short
    (TONES, np.where(TONES > 2e6, np.nan, 1.0)),                   # not finite
    (TONES[:2], first_order(2.5e6)(TONES[:2])),                    # too few tones
])
def test_garbled_tones_fail(tones, transfer):
    print("tones: garbled input to the bandwidth fails")
    with pytest.raises(model_lib.ModelError):
        model_lib.bandwidth_from_tones(tones, transfer)


def test_tone_fit_rejects_a_short_or_garbled_window():
    print("tones: a window under two periods of the lowest tone, or with a NaN, fails")
    times, errors = tone_series(first_order(2.5e6), cycles=60)
    with pytest.raises(model_lib.ModelError):
        model_lib.tone_transfer(times[:200], errors[:200], TONES, AMPLITUDE_S, ORIGIN_S)
    times, errors = tone_series(first_order(2.5e6))
    errors[5] = np.nan
    with pytest.raises(model_lib.ModelError):
        model_lib.tone_transfer(times, errors, TONES, AMPLITUDE_S, ORIGIN_S)


@pytest.mark.parametrize("g", [0.12, 0.25, 0.5])
def test_effective_gain_and_margin_of_known_gains(g):
    print(f"effective gain: the linear loop at G = {g} answers the tones, and its G and margin come back")
    kp, share = 0.215 / 0.25, 0.54
    ki = kp / 32
    loop = model_lib.open_loop(TONES, g, kp, ki, share)
    found, misfit = model_lib.effective_gain(TONES, loop / (1 + loop), kp, ki, share)
    assert found == pytest.approx(g, rel=0.01)
    assert misfit < 0.05
    assert model_lib.linear_loop(found, kp, ki, share)[1] == pytest.approx(model_lib.linear_loop(g, kp, ki, share)[1],
                                                                          abs=0.5)


def pll_transfer(g, kp=0.86, share=0.54):
    return lambda frequency: (lambda loop: loop / (1 + loop))(model_lib.open_loop(frequency, g, kp, kp / 32, share))


@pytest.mark.parametrize("g", [0.25, 0.5])
def test_loop_fit_of_a_known_loop_from_its_time_errors(g):
    print(f"loop fit: time errors of the linear loop at G = {g} give its bandwidth and margin back")
    times, errors = tone_series(pll_transfer(g), noise_s=0.5e-12)
    transfer = model_lib.tone_transfer(times, errors, TONES, AMPLITUDE_S, ORIGIN_S)
    found = pll.loop_fit(transfer, 0.86, 0.86 / 32, 0.54)
    bandwidth, margin = model_lib.linear_loop(g, 0.86, 0.86 / 32, 0.54)
    assert found["g"] == pytest.approx(g, rel=0.02)
    assert found["bandwidth"] == pytest.approx(bandwidth, rel=0.02)
    assert found["margin"] == pytest.approx(margin, abs=1.0)


def test_loop_fit_of_a_swapped_phase_fails():
    print("loop fit: the same tones with the phase's sign swapped fit no loop")
    times, errors = tone_series(lambda frequency: np.conj(pll_transfer(0.25)(frequency)))
    transfer = model_lib.tone_transfer(times, errors, TONES, AMPLITUDE_S, ORIGIN_S)
    with pytest.raises(model_lib.ModelError):
        pll.loop_fit(transfer, 0.86, 0.86 / 32, 0.54)


def test_effective_gain_outside_its_range_fails():
    print("effective gain: a transfer that no G in the range gives fails")
    with pytest.raises(model_lib.ModelError):
        model_lib.effective_gain(TONES, np.full(len(TONES), 1e-3), 0.8, 0.025, 0.54)


def test_time_errors_of_an_even_grid_and_a_missing_edge():
    print("time errors: an even grid with a known wander, then one edge missing")
    period = 2 / (22 * model_lib.REF_HZ)
    wander = 3e-12 * np.sin(np.arange(400) / 30)
    edges = 1e-6 + period * np.arange(400) + wander
    assert model_lib.time_errors(edges, 22) == pytest.approx(wander - wander[0], abs=1e-18)
    with pytest.raises(model_lib.ModelError):
        model_lib.time_errors(np.delete(edges, 200), 22)
    with pytest.raises(model_lib.ModelError):
        model_lib.time_errors(edges[:10], 22)


def test_noise_fit_of_the_estimates():
    print("fit: the noise estimates reach the fit, and a bad one fails")
    blocks = load_blocks()
    assert "localparam real NoiseFitted = 0.000000000e+00;" in model_lib.fit_source(blocks)
    blocks["dco_noise"] = dict(dco_estimate(), white_hz2=2500.0, variances_hz2=[0.0] * 9 + [4e8])
    blocks["edge_noise"] = {key: 0.5e-12 for key in model_lib.EDGE_NOISE_KEYS}
    text = model_lib.fit_source(blocks)
    assert "localparam real DcoWhiteHz2 = 2.500000000e+03;" in text
    assert "localparam int DcoSources = 10;" in text
    assert "      9: return 4.000000000e+08;" in text
    assert "localparam real TdcStopJitterS = 5.000000000e-13;" in text
    assert "localparam real NoiseFitted = 1.000000000e+00;" in text
    for key, value in (("white_hz2", -1.0), ("white_hz2", None), ("variances_hz2", [float("nan")] * 10),
                       ("filtered_hz2", [-1.0] * 10), ("corners_hz", [1e3] * 9), ("filtered_hz2", None)):
        broken = dict(blocks, dco_noise=dict(blocks["dco_noise"], **{key: value}))
        with pytest.raises(model_lib.ModelError):
            model_lib.fit_source(broken)


def test_estimates_missing_a_key_fail():
    print("estimates: a dict without a key that the model takes fails")
    with pytest.raises(model_lib.ModelError):
        model_lib.checked_noise("edge noise", {"reference_s": 1e-13}, model_lib.EDGE_NOISE_KEYS)
    with pytest.raises(model_lib.ModelError):
        model_lib.checked_noise("DCO noise", None, model_lib.DCO_NOISE_KEYS)


HEADER = ("H scenario=noise ratio=2 test_mode=0 seed=1 map_scale=1.000000000 noise=on white_hz2=2.5e+03 "
          "sources=10 reference_s=3.0e-13 tdc_start_s=4.0e-13 prescaler_s=4.0e-13 retime_s=3.0e-13 "
          "tdc_stop_s=4.0e-13")


def noise_record(edges_ns, locked=True):
    lines = [HEADER]
    lines += [f"R {k} {5.2e-9 + k * 20e-9:.6e} 4 1 0 1 9 61 8 1 0.2000 {k * 22.0:.6f}" for k in range(3)]
    if locked:
        lines.append("V lock_cycle 1")
    lines += [f"T {value}" for value in edges_ns] + ["E 3"]
    return "\n".join(lines) + "\n"


def test_noise_record_keeps_its_edges_and_header():
    print("record: a noise record's header and output edges")
    record = model_lib.parse_record(noise_record(["25.100000", "26.918182", "28.736364"]))
    assert record.header["noise"] == "on" and float(record.header["white_hz2"]) == 2500.0
    assert record.edges == pytest.approx([25.1e-9, 26.918182e-9, 28.736364e-9])


@pytest.mark.parametrize("edges", [["25.1", "24.9"], ["25.1", "nan"], ["25.1", "x"], ["25.1 3"]])
def test_garbled_noise_records_fail(edges):
    print("record: falling, NaN or garbled edge lines fail")
    with pytest.raises(model_lib.ModelError):
        model_lib.parse_record(noise_record(edges))


def test_noise_run_that_never_locked_fails():
    print("noise run: a record whose windows never began, because it never locked, fails")
    record = model_lib.parse_record(noise_record(["25.1", "26.9"], locked=False))
    runs = [{"record": record, "tone_s": size * AMPLITUDE_S} for size in (1, -1, 0.5, -0.5)]
    with pytest.raises(model_lib.LockFailure):
        pll.noise_figures(*runs, load_blocks(), 0.54)


def test_tone_residual_leaves_the_noise():
    print("residual: taking a known loop's tones out of its answer leaves the noise, offset and slope")
    loop = first_order(2.5e6)
    times, errors = tone_series(loop, noise_s=0.3e-12)
    _, quiet = tone_series(lambda frequency: 0 * frequency, noise_s=0.3e-12)
    residual = pll.tone_residual(times, errors, loop(TONES), AMPLITUDE_S, ORIGIN_S)
    assert residual == pytest.approx(quiet, abs=1e-16)
    assert np.std(pll.tone_residual(times, errors, np.conj(loop(TONES)), AMPLITUDE_S, ORIGIN_S) - quiet) > 0.5e-12


LOOP_G, LOOP_KP, LOOP_SHARE = 0.3, 0.6875, 0.54


def noise_records(sign_of_mirror=-1, mirror_tone_edge=0, shared_noise_s=3e-12, half_gain=1.0):
    """Four noise records of a linear loop with shared noise: tones of the given signs at full size, then at half.

    The loop's G is half_gain times larger in the pair with the half tones."""
    ki = LOOP_KP / 2 ** pll.TRACK_KI_SHIFT
    first = 10
    tone_edge = first + pll.JITTER_CYCLES
    half_edge = tone_edge + pll.TONE_SETTLE_CYCLES + pll.TONE_CYCLES
    cycles = half_edge + pll.TONE_SETTLE_CYCLES + pll.TONE_CYCLES + 2
    period = model_lib.EDGE_STRIDE / (pll.NOISE_RATIO * model_lib.REF_HZ)
    start = model_lib.FIRST_EDGE_S + (first + 0.3) * model_lib.REF_PERIOD
    times = start + period * np.arange(int((cycles - first - 1) * model_lib.REF_PERIOD / period))
    origin = model_lib.FIRST_EDGE_S + tone_edge * model_lib.REF_PERIOD
    shared = shared_noise_s * np.random.default_rng(5).standard_normal(len(times))
    runs = []
    for size, gain in ((1.0, LOOP_G), (0.5, LOOP_G * half_gain)):
        for sign in (1, sign_of_mirror):
            response = np.zeros_like(times)
            for tone in TONES:
                open_loop = model_lib.open_loop(tone, gain, LOOP_KP, ki, LOOP_SHARE)
                value = open_loop / (1 + open_loop)
                amplitude = size * sign * AMPLITUDE_S * (times >= origin)
                response += amplitude * abs(value) * np.sin(2 * math.pi * tone * (times - origin) + np.angle(value))
            rows = {name: np.zeros(cycles) for name in model_lib.RECORD_FIELDS}
            rows["cycle"] = np.arange(cycles)
            rows["time"] = model_lib.FIRST_EDGE_S + np.arange(cycles) * model_lib.REF_PERIOD
            rows["lock"] = np.ones(cycles)
            values = {"lock_cycle": first - 2 - pll.LOCK_SETTLE_CYCLES, "window_from": first, "half_edge": half_edge,
                      "tone_edge": tone_edge + (mirror_tone_edge if runs else 0),
                      f"read_{pll.GAINS}": (5 << 5) | 22, f"read_{pll.GAIN_LOW}": 0,
                      f"read_{pll.GAIN_HIGH}": 4, "fine_gain_hz": 0.5e6}
            record = model_lib.Record(header={}, rows=rows, values=values, edges=times + shared + response)
            runs.append({"record": record, "tone_s": size * sign * AMPLITUDE_S})
    return runs


def test_noise_runs_take_the_shared_noise_out(monkeypatch):
    print("noise runs: tones of opposite signs over shared noise give the linear loop's bandwidth with little spread")
    monkeypatch.setattr(pll.ngspice_run, "corner", lambda: {"corner": "tt"})
    blocks = dict(load_blocks(), dco_noise={}, edge_noise={})
    figures, _ = pll.noise_figures(*noise_records(), blocks, LOOP_SHARE)
    expected, _ = model_lib.linear_loop(LOOP_G, LOOP_KP, LOOP_KP / 2 ** pll.TRACK_KI_SHIFT, LOOP_SHARE)
    assert figures["bandwidth_mhz"] == pytest.approx(expected / 1e6, rel=0.01)
    assert figures["bandwidth_half_mhz"] == pytest.approx(expected / 1e6, rel=0.01)
    assert abs(figures["bandwidth_change_pct"]) < 1 and figures["bandwidth_spread_pct"] < 0.5
    assert figures["bandwidth_halving_pct"] == pytest.approx(abs(figures["bandwidth_change_pct"]))


@pytest.mark.parametrize("half_gain", [1.25, 0.8])
def test_halving_check_reads_the_change_as_a_size(monkeypatch, half_gain):
    print(f"noise runs: a loop whose G is {half_gain} times larger at half the tones reads its bandwidth's change "
          "as a size")
    monkeypatch.setattr(pll.ngspice_run, "corner", lambda: {"corner": "tt"})
    blocks = dict(load_blocks(), dco_noise={}, edge_noise={})
    figures, _ = pll.noise_figures(*noise_records(half_gain=half_gain), blocks, LOOP_SHARE)
    ki = LOOP_KP / 2 ** pll.TRACK_KI_SHIFT
    full, _ = model_lib.linear_loop(LOOP_G, LOOP_KP, ki, LOOP_SHARE)
    half, _ = model_lib.linear_loop(LOOP_G * half_gain, LOOP_KP, ki, LOOP_SHARE)
    assert figures["bandwidth_halving_pct"] == pytest.approx(100 * abs(half / full - 1), rel=0.05)
    assert (figures["bandwidth_change_pct"] > 0) == (half_gain > 1)
    assert figures["bandwidth_halving_pct"] > 10


@pytest.mark.parametrize("sign, shift, swap", [(1, 0, False), (-1, 1, False), (-1, 0, True)])
def test_noise_runs_of_one_sign_parted_or_out_of_order_fail(sign, shift, swap):
    print("noise runs: tones of one sign, runs whose windows differ, or the half pair given first, fail")
    runs = noise_records(sign_of_mirror=sign, mirror_tone_edge=shift)
    if swap:
        runs = runs[2:] + runs[:2]
    with pytest.raises(model_lib.ModelError):
        pll.noise_figures(*runs, load_blocks(), LOOP_SHARE)


FLICKER_BENCH = """
`timescale 1ns / 1fs
module flicker_bench;
  logic ckv;
  vettra_model_dco u_dco (.rst_ni(1'b0), .en_i(1'b0), .band_i(5'd0), .fine_i(7'd64), .aux_i(4'd8), .ckv_o(ckv));
  initial begin
    int out;
    out = $fopen("flicker.txt", "w");
    #1 u_dco.target_hz = 1.1e9;
    for (int k = 0; k < STEPS; k++) begin
      #(u_dco.NoiseEvery * 0.5 / 1.1);
      u_dco.noise_step();
      $fdisplay(out, "%.6e", u_dco.flicker_hz);
    end
    $fclose(out);
    $finish;
  end
endmodule
"""


@pytest.mark.parametrize("filtered", [0.0, 1e11])
def test_flicker_generator_follows_its_fit(tmp_path, filtered):
    shape = "1/f" if filtered == 0 else "1/f with flicker behind a first-order filter at 80 kHz"
    print(f"flicker: a fixed-seed series of the DCO's flicker sources follows its fit to {shape} from 10 kHz "
          "to 25 MHz")
    blocks = load_blocks()
    h1 = 4e8
    blocks["dco_noise"] = dco_estimate(white=0.0, flicker=h1, filtered=filtered)
    blocks["edge_noise"] = {key: 0.0 for key in model_lib.EDGE_NOISE_KEYS}
    (tmp_path / "fit.sv").write_text(model_lib.fit_source(blocks))
    steps = 2 ** 17
    (tmp_path / "bench.sv").write_text(FLICKER_BENCH.replace("STEPS", str(steps)))
    program = tmp_path / "flicker.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program), "-s", "flicker_bench", str(tmp_path / "fit.sv"),
                    str(model_lib.MODEL / "vettra_model_dco.sv"), str(tmp_path / "bench.sv")], check=True)
    subprocess.run(["vvp", "-n", str(program), "+noise=1"], cwd=tmp_path, check=True, capture_output=True)
    series = np.loadtxt(tmp_path / "flicker.txt")
    assert len(series) == steps
    rate = 1.1e9 * 2 / 8
    frequency, density = jitter.time_error_psd(series, rate, segments=4)
    # The series holds the sources alone, and the white level is drawn as edge jitter.
    estimate = blocks["dco_noise"]
    for low, high in ((10e3, 100e3), (100e3, 1e6), (1e6, 5e6), (5e6, 25e6)):
        band = (frequency >= low) & (frequency <= high)
        level = np.mean(density[band] * frequency[band])
        fitted = dco_noise.generator_psd(frequency[band], 0.0, estimate["corners_hz"], estimate["variances_hz2"],
                                         estimate["filtered_hz2"])
        assert 10 * math.log10(level / np.mean(fitted * frequency[band])) == pytest.approx(0.0, abs=1.0)
        wanted = h1 + filtered / (1 + (frequency[band] / 80e3) ** 2)
        total = np.mean((density[band] + estimate["white_hz2"]) * frequency[band])
        assert 10 * math.log10(total / np.mean(wanted)) == pytest.approx(0.0, abs=1.0)
    if filtered == 0:
        band = (frequency >= 10e3) & (frequency <= 25e6)
        slope = np.polyfit(np.log10(frequency[band]), np.log10(density[band] + estimate["white_hz2"]), 1)[0]
        assert slope == pytest.approx(-1.0, abs=0.1)


def test_noise_run_plan_and_plusargs():
    print("plan: four noise runs at N = 22, first in the plan, never the spur run, with tones of both signs at full "
          "and at half size")
    blocks = load_blocks()
    blocks["dco_noise"] = dco_estimate()
    blocks["edge_noise"] = {key: 0.5e-12 for key in model_lib.EDGE_NOISE_KEYS}
    runs = pll.plan_runs(blocks)
    noise = [run for run in runs if run["kind"] == "noise"]
    assert len(noise) == 4 and runs[:4] == noise and not any(run["spur"] for run in noise)
    assert sum(1 for run in runs if run.get("spur")) == 1
    settings = pll.plusargs(noise[0])
    mirrored = pll.plusargs(noise[1])
    assert settings["noise"] == 1 and settings["scenario"] == "noise"
    assert settings["lock_settle"] == pll.LOCK_SETTLE_CYCLES and settings["lock_by"] == pll.LOCK_CYCLES
    assert float(settings["ref_tone_s"]) == pytest.approx(pll.TONE_TAU * blocks["tau_s"], rel=1e-5)
    assert float(mirrored["ref_tone_s"]) == pytest.approx(-pll.TONE_TAU * blocks["tau_s"], rel=1e-5)
    assert [float(pll.plusargs(run)["ref_tone_s"]) for run in noise[2:]] == \
        pytest.approx([pll.TONE_TAU / 2 * blocks["tau_s"], -pll.TONE_TAU / 2 * blocks["tau_s"]], rel=1e-5)
    for run in noise[1:]:
        assert {key: value for key, value in pll.plusargs(run).items() if key != "ref_tone_s"} == \
            {key: value for key, value in settings.items() if key != "ref_tone_s"}
    assert [float(settings[f"ref_tone{index}_hz"]) for index in range(len(pll.TONES_HZ))] == list(pll.TONES_HZ)
    assert {settings[f"read{index}_addr"] for index in range(3)} == {pll.GAINS, pll.GAIN_LOW, pll.GAIN_HIGH}
    assert {settings[f"read{index}_cycle"] for index in range(3)} == {pll.LOCK_CYCLES}
    assert "read3_cycle" not in settings and not any("weight" in key for key in settings)
    assert settings["cycles"] > pll.LOCK_CYCLES + pll.JITTER_CYCLES + 2 * pll.TONE_CYCLES
    assert "noise" not in pll.plusargs(runs[4])


def test_bandwidth_spread_without_noise_is_zero():
    print("spread: tones with no output noise leave no spread in the fitted bandwidth")
    loop = pll_transfer(0.25)
    psd = (np.array([1e5, 1e8]), np.zeros(2))
    assert pll.bandwidth_spread(loop(TONES), psd, 1e-4, AMPLITUDE_S, (0.86, 0.86 / 32, 0.54)) == pytest.approx(0.0)


def test_plan_without_estimates_leaves_the_noise_run_out():
    print("plan: blocks without noise estimates get no noise run")
    assert all(run["kind"] != "noise" for run in pll.plan_runs(load_blocks()))


def test_a_failed_or_garbled_estimate_leaves_a_reason(monkeypatch, tmp_path):
    print("estimates: a failing estimate, or one without a key, leaves the reason and no noise figures")
    import edge_noise

    def fails(folder):
        raise model_lib.loop_measure.MeasurementError("no falling crossing")

    monkeypatch.setattr(dco_noise, "estimate", lambda folder: dco_estimate())
    monkeypatch.setattr(edge_noise, "estimate", fails)
    found = model_lib.measure_noise(tmp_path)
    assert set(found) == {"noise_failure"} and "no falling crossing" in found["noise_failure"]
    monkeypatch.setattr(edge_noise, "estimate", lambda folder: {"reference_s": 1e-13})
    assert set(model_lib.measure_noise(tmp_path)) == {"noise_failure"}
    monkeypatch.setattr(edge_noise, "estimate", lambda folder: {key: 5e-13 for key in model_lib.EDGE_NOISE_KEYS})
    assert set(model_lib.measure_noise(tmp_path)) == {"dco_noise", "edge_noise"}
