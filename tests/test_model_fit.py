# Model fit tests
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import dco_lib  # noqa: E402
import model_lib  # noqa: E402

TAU = 30e-12
FLIP = -120e-12
LEAD_ZERO = 0.75
LAG_ZERO = 0.5


def sweep(step=0.2, count=20, flip=FLIP):
    """TDC sweep rows from a transfer with zero bins of 0.75 tau (lead) and 0.5 tau (lag), then tau."""
    rows = []
    for k in range(count):
        offset = flip + (k - count / 2 + 0.5) * step * TAU
        x = (offset - flip) / TAU
        lead = x > 0
        if lead:
            stages = 0 if x < LEAD_ZERO else 1 + int(x - LEAD_ZERO)
        else:
            stages = 0 if -x < LAG_ZERO else 1 + int(-x - LAG_ZERO)
        rows.append((offset, stages, lead, False, 0, TAU))
    return rows


def test_tdc_bins_recover_the_transfer():
    print("TDC bins: flip, zero bins and the next edges from a 0.2 tau sweep")
    flip, lead, lag = model_lib.tdc_bins(sweep(), TAU)
    assert flip == pytest.approx(FLIP, abs=0.11 * TAU)
    assert lead[0] == pytest.approx(LEAD_ZERO * TAU, abs=0.21 * TAU)
    assert lag[0] == pytest.approx(LAG_ZERO * TAU, abs=0.21 * TAU)
    assert lead[1] - lead[0] == pytest.approx(TAU, abs=0.21 * TAU)
    assert lead[15] - lead[14] == pytest.approx(TAU)
    assert lag[15] == pytest.approx(lag[0] + 15 * TAU, abs=0.21 * TAU)


def test_tdc_bins_keep_their_sides():
    print("TDC bins: a transfer with a wider lead bin keeps it on the lead side")
    _, lead, lag = model_lib.tdc_bins(sweep(), TAU)
    assert lead[0] > lag[0]


@pytest.mark.parametrize("narrow", ["lead", "lag"])
def test_tdc_bins_with_a_zero_bin_narrower_than_the_step(narrow):
    print(f"TDC bins: a 0.45 tau sweep whose first {narrow} offset already reads one stage")
    global LEAD_ZERO, LAG_ZERO
    saved = LEAD_ZERO, LAG_ZERO
    try:
        if narrow == "lag":
            LAG_ZERO = 0.15
        else:
            LEAD_ZERO = 0.15
        rows = sweep(step=0.45, count=8, flip=FLIP + 0.05 * TAU)
        _, lead, lag = model_lib.tdc_bins(rows, TAU)
    finally:
        LEAD_ZERO, LAG_ZERO = saved
    narrow_edges, wide_edges = (lag, lead) if narrow == "lag" else (lead, lag)
    assert 0 < narrow_edges[0] < 0.45 * TAU
    assert narrow_edges[0] < wide_edges[0]
    assert narrow_edges[1] - narrow_edges[0] == pytest.approx(TAU, abs=0.5 * TAU)


@pytest.mark.parametrize("change", [
    lambda rows: rows[::-1],                                                  # falling offsets
    lambda rows: [(r[0], r[1], not r[2], r[3], r[4], r[5]) for r in rows],   # lead flips from 1 to 0
    lambda rows: rows[:5] + [(rows[5][0], rows[5][1], True, False, 0, TAU)] + rows[6:],  # two flips
    lambda rows: rows[:8] + [(rows[8][0], rows[8][1], rows[8][2], True, 0, TAU)] + rows[9:],  # pend set
    lambda rows: rows[8:12],                                                  # no edge on either side
    lambda rows: rows[:3],                                                    # too short
])
def test_tdc_bins_reject_bad_sweeps(change):
    print("TDC bins: a bad sweep must fail")
    with pytest.raises(model_lib.ModelError):
        model_lib.tdc_bins(change(sweep()), TAU)


def edges_wave(time, edges, width, vdd=1.8, rise=40e-12):
    wave = np.zeros_like(time)
    for edge in edges:
        wave += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - width) / rise + 0.5, 0, 1)
    return vdd * wave


def timing_table(lead_edges):
    """A TDC sweep's waveforms, and each pair's first edge: eight pairs with pend 0.7 ns after the first
    edge and 2.1 ns after the second, and lead high over (start(firsts), width) for each of lead_edges."""
    time = np.arange(0, 200e-9, 5e-12)
    references = 23e-9 + 20e-9 * np.arange(8)
    dividers = references + np.linspace(-60e-12, 60e-12, 8)
    firsts = np.minimum(references, dividers)
    seconds = np.maximum(references, dividers)
    pend = np.zeros_like(time)
    for first, second in zip(firsts, seconds):
        pend += edges_wave(time, [first + 0.7e-9], second + 2.1e-9 - first - 0.7e-9) / 1.8
    lead = sum(edges_wave(time, [start(firsts)], width) for start, width in lead_edges)
    table = {"time": time, "v(ref_in)": edges_wave(time, references, 10e-9),
             "v(ckp)": edges_wave(time, dividers, 5e-9), "v(pend)": 1.8 * pend, "v(lead)": lead}
    return table, firsts


def test_tdc_timing_of_known_delays():
    print("TDC timing: pend 0.7 ns after the first edge, 2.1 ns after the second, lead 1.6 ns after the first")
    table, _ = timing_table([(lambda firsts: firsts[4] + 1.6e-9, 1.0)])
    rise, fall, lead_delay = model_lib.tdc_timing(table, 1.8)
    assert rise == pytest.approx(0.7e-9, abs=5e-12)
    assert fall == pytest.approx(2.1e-9, abs=5e-12)
    assert lead_delay == pytest.approx(1.6e-9, abs=5e-12)


def test_tdc_timing_ignores_a_lead_that_settles_before_the_pairs():
    print("TDC timing: lead falls from its operating point before the first pair, then rises once at the flip")
    table, firsts = timing_table([(lambda firsts: -1e-9, 24e-9), (lambda firsts: firsts[4] + 1.6e-9, 1.0)])
    assert model_lib.tdc_timing(table, 1.8)[2] == pytest.approx(1.6e-9, abs=5e-12)
    table["v(lead)"] = table["v(lead)"] + edges_wave(table["time"], [firsts[4] + 0.5e-9], 0.3e-9)
    with pytest.raises(model_lib.ModelError):
        model_lib.tdc_timing(table, 1.8)


def test_tdc_timing_without_pairs_fails():
    print("TDC timing: pend never moves")
    time = np.arange(0, 100e-9, 5e-12)
    flat = np.zeros_like(time)
    table = {"time": time, "v(ref_in)": flat, "v(ckp)": flat, "v(pend)": flat, "v(lead)": flat}
    with pytest.raises(model_lib.ModelError):
        model_lib.tdc_timing(table, 1.8)


def prescaler_table(frequency, periods, delay, vdd=1.8):
    """Differential input at frequency, released at 2.5 periods, and ckp rising delay after the third input edge from then on."""
    step = 1 / frequency / 50
    time = np.arange(0, (2.5 + sum(periods) + 8) / frequency, step)
    phase = 2 * math.pi * frequency * time
    edges = [(5.25 + sum(periods[:k])) / frequency + delay for k in range(len(periods) + 1)]
    return {"time": time, "v(ckv_p)": 0.9 - 0.5 * np.cos(phase), "v(ckv_n)": 0.9 + 0.5 * np.cos(phase),
            "v(ckp)": edges_wave(time, edges, 4 / frequency, vdd)}


def test_prescaler_periods_of_a_known_output():
    print("prescaler: periods 10, 10, 11, 11 and a 0.6 ns delay")
    frequency = 1.2e9
    periods, delay = model_lib.prescaler_periods(prescaler_table(frequency, [10, 10, 11, 11], 0.6e-9), 1.8, frequency)
    assert periods == [10, 10, 11, 11]
    assert delay == pytest.approx(0.6e-9, abs=3e-12)


def test_prescaler_periods_see_a_misdivision():
    print("prescaler: a period of 12 is read as 12")
    frequency = 1.2e9
    periods, _ = model_lib.prescaler_periods(prescaler_table(frequency, [10, 12, 11, 11], 0.3e-9), 1.8, frequency)
    assert periods == [10, 12, 11, 11]


def test_prescaler_that_stops_gives_fewer_periods():
    print("prescaler: ckp stops after two periods")
    frequency = 1.2e9
    table = prescaler_table(frequency, [10, 10, 11, 11], 0.6e-9)
    table["v(ckp)"] = np.where(table["time"] < 26.5 / frequency, table["v(ckp)"], 0.0)
    periods, _ = model_lib.prescaler_periods(table, 1.8, frequency)
    assert periods == [10, 10]


def test_prescaler_without_output_fails():
    print("prescaler: ckp never rises")
    frequency = 1.2e9
    table = prescaler_table(frequency, [10, 10, 11, 11], 0.6e-9)
    table["v(ckp)"] = np.zeros_like(table["time"])
    with pytest.raises(model_lib.ModelError):
        model_lib.prescaler_periods(table, 1.8, frequency)


def blocks():
    """Two bands measured fully, one at fine 64 alone, with a straight DAC."""
    found = {"map": {}, "fine_band": 9, "aux_unit_hz": 12e6, "fine_bits_hz": [0.75e6 * 2 ** k for k in range(7)]}
    for band, (low, mid, top) in {9: (1.05e9, 1.098e9, 1.1445e9), 10: (1.02e9, 1.066e9, 1.11e9)}.items():
        found["map"].update({(band, 0, 8): low, (band, 64, 8): mid, (band, 127, 8): top})
    found["map"][(11, 64, 8)] = 1.04e9
    found.update({"refbuf_delay_s": 160e-12, "tau_s": TAU, "flip_s": FLIP, "pend_rise_s": 0.7e-9,
                  "pend_delay_s": 2.1e-9, "lead_delay_s": 1.6e-9, "prescaler_top_hz": 2e9,
                  "prescaler_delay_s": 0.77e-9, "lag_s": 0.3e-9, "slow_s": 20e-9, "settle_share": 0.001,
                  "cold_start": {"dead_s": 20e-9, "times_s": [5e-9, 15e-9, 25e-9], "ratios": [0.6, 0.8, 0.9],
                                 "tail_s": 30e-9},
                  "wake_start": {"dead_s": 1e-9, "times_s": [5e-9, 15e-9, 25e-9], "ratios": [1.05, 0.99, 0.995],
                                 "tail_s": 100e-9},
                  "lead_edges_s": [(0.75 + k) * TAU for k in range(16)],
                  "lag_edges_s": [(0.5 + k) * TAU for k in range(16)],
                  "dither_delays_s": [0.0, 0.22 * TAU, 0.5 * TAU, 0.81 * TAU]})
    return found


def test_code_hz_passes_through_the_measured_points():
    print("map: the fit returns the measured codes and scales the aux unit")
    found = blocks()
    assert model_lib.code_hz(found, 9, 0) == pytest.approx(1.05e9)
    assert model_lib.code_hz(found, 9, 64) == pytest.approx(1.098e9)
    assert model_lib.code_hz(found, 10, 127) == pytest.approx(1.11e9)
    assert model_lib.code_hz(found, 9, 64, aux=9) - model_lib.code_hz(found, 9, 64) == pytest.approx(12e6)
    assert model_lib.code_hz(found, 9, 64, scale=1.01) == pytest.approx(1.098e9 * 1.01)


def test_band_measured_at_fine_64_serves_only_that_code():
    print("map: band 11 gives its fine-64 frequency and refuses other codes")
    found = blocks()
    assert model_lib.code_hz(found, 11, 64) == pytest.approx(1.04e9)
    with pytest.raises(model_lib.ModelError):
        model_lib.code_hz(found, 11, 63)
    with pytest.raises(model_lib.ModelError):
        model_lib.code_hz(found, 12, 64)


def test_map_top_takes_full_bands_at_their_top_and_others_at_fine_64():
    print("map: the top is band 9 at fine 127 and aux 15")
    found = blocks()
    assert model_lib.map_top_hz(found) == pytest.approx(model_lib.code_hz(found, 9, 127, 15))
    found["map"][(3, 64, 8)] = 1.5e9
    assert model_lib.map_top_hz(found) == pytest.approx(1.5e9)


def test_band_table_rejects_a_half_measured_band():
    print("map: a band with fine 0 but no fine 127")
    found = blocks()
    found["map"][(11, 0, 8)] = 1.0e9
    with pytest.raises(model_lib.ModelError):
        model_lib.band_table(found)


def test_fit_source_holds_every_figure():
    print("fit: the package names each figure and each measured code")
    text = model_lib.fit_source(blocks())
    assert text.startswith("// Vettra model fit\npackage vettra_fit;")
    assert "localparam real TdcTauS = 3.000000000e-11;" in text
    assert "localparam int FineBand = 9;" in text
    assert f"{9 * 4 + 1}: return 1.098000000e+09;" in text
    assert "was not measured" in text
    dither = text[text.index("function automatic real tdc_dither_s"):]
    assert "      0: return 0.000000000e+00;" in dither and f"      3: return {0.81 * TAU:.9e};" in dither


@pytest.mark.parametrize("key, value", [("tau_s", math.nan), ("lag_s", 0.0), ("fine_bits_hz", [1.0] * 6),
                                        ("dither_delays_s", [0.0, 1e-12, 2e-12]),
                                        ("dither_delays_s", [1e-12, 2e-12, 3e-12, 4e-12]),
                                        ("dither_delays_s", [0.0, 1e-12, math.nan, 3e-12]),
                                        ("lead_edges_s", [TAU] * 16), ("prescaler_top_hz", -1.0),
                                        ("cold_start", {"dead_s": 0.0, "times_s": [1e-9, 1e-9], "ratios": [0.5, 0.9],
                                                        "tail_s": 1e-8}),
                                        ("wake_start", {"dead_s": 0.0, "times_s": [1e-9, 2e-9], "ratios": [0.5, 0.9],
                                                        "tail_s": 0.0})])
def test_fit_source_rejects_bad_figures(key, value):
    print(f"fit: bad {key}")
    found = blocks()
    found[key] = value
    with pytest.raises(model_lib.ModelError):
        model_lib.fit_source(found)


@pytest.mark.parametrize("key", ["lag_s", "lead_edges_s", "dither_delays_s", "map"])
def test_fit_source_needs_every_figure(key):
    print(f"fit: {key} missing")
    found = blocks()
    del found[key]
    with pytest.raises(model_lib.ModelError):
        model_lib.fit_source(found)


def test_fit_source_without_start_profiles_stops_at_a_start():
    print("fit: no start profiles, so every start function stops the model")
    found = blocks()
    del found["cold_start"], found["wake_start"]
    text = model_lib.fit_source(found)
    body = text[text.index("function automatic int start_points"):text.index("function automatic real tdc_edge_s")]
    assert "return" in body and "no start profile of kind" in body
    assert "      0: return" not in body and "      1: return" not in body


def test_fit_source_keeps_one_start_profile():
    print("fit: the wake-up profile alone")
    found = blocks()
    del found["cold_start"]
    text = model_lib.fit_source(found)
    assert "      1: return" in text and "      0: return" not in text.split("start_points")[1].split("endfunction")[0]


def test_slow_settling_from_the_large_steps():
    print("settling: 0.127 LSB one cycle after a full-scale step is a share of e / 1000")
    holds = [{"fine": 63, "from": None}, {"fine": 64, "from": 63, "settle_lsb": 0.05},
             {"fine": 0, "from": None}, {"fine": 127, "from": 0, "settle_lsb": 0.127},
             {"fine": 0, "from": 127, "settle_lsb": 0.0635}]
    found = model_lib.slow_settling(holds)
    assert found["settle_share"] == pytest.approx(math.e / 1000)
    assert found["slow_s"] == pytest.approx(20e-9)


@pytest.mark.parametrize("holds", [[{"fine": 64, "from": 63, "settle_lsb": 0.05}],
                                   [{"fine": 127, "from": 0, "settle_lsb": -0.1}],
                                   [{"fine": 127, "from": 0, "settle_lsb": math.nan}]])
def test_slow_settling_rejects_bad_records(holds):
    print("settling: no large step, a negative or a missing error")
    with pytest.raises(model_lib.ModelError):
        model_lib.slow_settling(holds)


def ring_edges(event, dead, ratio, stop=900e-9, final=1.0e9):
    """Rising edges of a ring still for dead after event, then at ratio(t from its first edge) of final."""
    edges, time = [], event + dead
    while time < stop:
        edges.append(time)
        time += 1 / (final * ratio(time - event - dead))
    return np.array(edges)


def test_start_profile_of_a_known_start():
    print("start: still for 150 ns, then 1 - 0.2 e^(-t / 50 ns) of 1 GHz")
    edges = ring_edges(10e-9, 150e-9, lambda t: 1 - 0.2 * math.exp(-t / 50e-9), stop=360e-9)
    found = model_lib.start_profile(edges, 10e-9, 1.0e9)
    assert found["dead_s"] == pytest.approx(150e-9, abs=1e-12)
    assert found["tail_s"] == pytest.approx(50e-9, rel=0.05)
    for time, ratio in zip(found["times_s"], found["ratios"]):
        assert ratio == pytest.approx(1 - 0.2 * math.exp(-time / 50e-9), abs=4e-3)


def test_start_profile_of_an_overshoot_that_comes_back():
    print("start: from 5 % fast, back below and up again")
    edges = ring_edges(5e-9, 1e-9, lambda t: 1 + 0.06 * math.exp(-t / 8e-9) - 0.012 * math.exp(-t / 150e-9), stop=420e-9)
    found = model_lib.start_profile(edges, 5e-9, 1.0e9)
    assert found["ratios"][0] > 1.01 and min(found["ratios"]) < 0.995
    assert found["tail_s"] == pytest.approx(150e-9, rel=0.1)


def test_start_profile_of_a_start_settled_within_a_tenth_of_a_percent():
    print("start: ends 0.05 % fast and drifting, within the settled band")
    edges = ring_edges(5e-9, 1e-9, lambda t: 1 - 0.05 * math.exp(-t / 30e-9) + 5e-4 * min(t / 300e-9, 1))
    found = model_lib.start_profile(edges, 5e-9, 1.0e9)
    assert found["ratios"][-1] == pytest.approx(1.0005, abs=1e-4)
    assert found["tail_s"] > 0


@pytest.mark.parametrize("ratio, reason", [
    (lambda t: 1 - 0.01 * math.exp(t / 300e-9), "runs away"),
    (lambda t: 1 + 0.01 * math.cos(t / 40e-9), "crosses at the end"),
])
def test_start_profile_rejects_a_start_that_does_not_settle(ratio, reason):
    print(f"start: a start that {reason}")
    with pytest.raises(model_lib.ModelError):
        model_lib.start_profile(ring_edges(5e-9, 1e-9, ratio), 5e-9, 1.0e9)


def test_start_profile_of_a_ring_that_never_starts():
    print("start: no edge after the event")
    with pytest.raises(model_lib.ModelError):
        model_lib.start_profile(np.array([1e-9, 2e-9]), 5e-9, 1e9)


def test_settling_bands_cover_the_targets_with_margin():
    print("bands: 2 % steps from 1.6 GHz; four steps either side of 1.00 to 1.10 GHz")
    middle = {band: 1.6e9 / 1.02 ** band for band in range(32)}
    chosen = model_lib.settling_bands(middle)
    assert chosen == [band for band in range(32) if 1e9 / 1.02 ** 4 <= middle[band] <= 1.1e9 * 1.02 ** 4]
    assert middle[chosen[0]] > 1.1e9 * 1.02 ** 3 and middle[chosen[-1]] < 1e9 / 1.02 ** 3


def test_settling_bands_reject_a_map_out_of_order():
    print("bands: a band faster than the one above it")
    middle = {band: 1.6e9 / 1.02 ** band for band in range(32)}
    middle[20], middle[21] = middle[21], middle[20]
    with pytest.raises(model_lib.ModelError):
        model_lib.settling_bands(middle)


def test_measured_start_keeps_to_its_segment():
    print("start segment: a cold start to 260 ns, then a map point 3 % slower that must not enter the profile")
    start = ring_edges(0.0, 100e-9, lambda t: 1 - 0.3 * math.exp(-t / 30e-9), stop=260e-9)
    later = 260e-9 + np.arange(1, 200) / 0.97e9
    found = {"edges": np.concatenate([start, later]), "start": (0.0, 260e-9)}
    profile = model_lib.measured_start(found, 1.0e9, 5e-3, "cold")
    assert profile["dead_s"] == pytest.approx(100e-9, abs=1e-12)
    last = profile["times_s"][-1]
    assert profile["ratios"][-1] == pytest.approx(1 - 0.3 * math.exp(-last / 30e-9), abs=5e-4)
    assert last < 160e-9


def test_measured_start_of_a_ring_that_never_starts():
    print("start segment: no edge before the end of the segment")
    found = {"edges": 300e-9 + np.arange(50) * 1e-9, "start": (0.0, 260e-9)}
    with pytest.raises(model_lib.ModelError):
        model_lib.measured_start(found, 1.0e9, 5e-3, "cold")


def test_cold_state_leaves_the_bias_without_current():
    print("cold state: nbias and the mirrors at 0 V, pbias and pmir at vdd")
    state = dco_lib.cold_state(1.8)
    assert state["nbias"] == 0.0 and state["pbias"] == 1.8 and state["xdco.pmir"] == 1.8
    assert all(state[f"xdco.{node}"] == 0.0 for node in ("dtail", "gtail", "ddac", "gdac", "vcas", "vmid"))


@pytest.mark.parametrize("slow", [0.3, -0.3])
def test_tdc_bins_keep_the_alternating_stages_of_the_lock_region(slow):
    print(f"TDC bins: lag stages that alternate {1 + slow:.1f} and {1 - slow:.1f} tau, each edge within 0.23 tau")
    edges = [0.45 + sum(1 + (slow if k % 2 else -slow) for k in range(1, stage)) for stage in range(1, 17)]
    rows = []
    for x in model_lib.TDC_OFFSETS_TAU:
        count = sum(1 for edge in edges if -x >= edge) if x < 0 else sum(1 for k in range(16) if x >= 0.6 + k)
        rows.append((FLIP + x * TAU, count, x > 0, False, 0, TAU))
    _, _, lag = model_lib.tdc_bins(rows, TAU)
    for stage in range(4, 13):
        assert lag[stage - 1] == pytest.approx(edges[stage - 1] * TAU, abs=0.23 * TAU)
    odd = np.mean([lag[stage] - lag[stage - 1] for stage in range(5, 12, 2)])
    even = np.mean([lag[stage] - lag[stage - 1] for stage in range(4, 12, 2)])
    assert (odd - even) * np.sign(slow) > 0.3 * TAU


def uniform(dither=(0.0, 0.25, 0.5, 0.75), lag_first=0.2):
    return {"tau_s": TAU, "lead_edges_s": [(0.5 + k) * TAU for k in range(16)],
            "lag_edges_s": [(lag_first + k) * TAU for k in range(16)],
            "dither_delays_s": [delay * TAU for delay in dither]}


@pytest.mark.parametrize("offset, dither, code", [
    (-7.0, 0, 2),        # seven stages, divider first: -30 + 32
    (-7.0, 1, -1),       # the dither pushes it past the eighth edge: -34 + 32 + 1
    (-7.3, 3, 1),        # nine stages: -38 + 32 + 3 is clamped nowhere
    (0.3, 0, 34),        # reference first, no stage: 2 + 32
    (-0.1, 2, 28),       # divider first by 0.6 tau, one stage: -6 + 32 + 2
    (-16.0, 0, -66),     # the line ran out
    (16.0, 0, 66),
])
def test_tdc_code_of_known_offsets(offset, dither, code):
    print(f"code: {offset} tau from the flip with dither state {dither} reads {code}")
    assert model_lib.tdc_code(uniform(), offset * TAU, dither) == code


def test_lock_point_of_a_uniform_line_with_ideal_dither():
    print("lock point: eighth lag edge at 7.2 tau, so e averages zero there")
    assert model_lib.lock_offset(uniform()) == pytest.approx(-7.2 * TAU, abs=1e-3 * TAU)


def test_lock_point_follows_the_eighth_lag_edge():
    print("lock point: the eighth lag edge, where the undelayed state changes sign last, whatever the dither step")
    assert model_lib.lock_offset(uniform(lag_first=0.5)) == pytest.approx(-7.5 * TAU, abs=1e-3 * TAU)
    assert model_lib.lock_offset(uniform((0.0, 0.3, 0.6, 0.9), lag_first=0.5)) == \
        pytest.approx(-7.5 * TAU, abs=1e-3 * TAU)


def test_lock_point_needs_a_sign_change(monkeypatch):
    print("lock point: a mean code that never turns negative fails")
    monkeypatch.setattr(model_lib, "mean_code", lambda blocks, offset: 1.0)
    with pytest.raises(model_lib.ModelError):
        model_lib.lock_offset(uniform())


@pytest.mark.parametrize("dither", [{"delays_s": [0.0, 1e-12, 2e-12]}, {"delays_s": [0.0, 1e-12, -2e-12, 3e-12]},
                                    {"delays_s": [0.0, 1e-12, 2e-12, 3 * TAU]}, {}, {"delays_s": "x"}])
def test_garbled_dither_runs_fail(dither):
    print(f"dither: {dither} fails")
    with pytest.raises(model_lib.ModelError):
        model_lib.checked_dither(dither, TAU)


def test_dither_run_keeps_its_delays():
    print("dither: four delays from 0 pass as they are")
    assert model_lib.checked_dither({"tau_s": TAU, "delays_s": [0, 7e-12, 15e-12, 22e-12]}, TAU) == \
        [0.0, 7e-12, 15e-12, 22e-12]
