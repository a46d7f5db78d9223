# Loop bench settings tests
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure  # noqa: E402
import ngspice_run  # noqa: E402
import pll  # noqa: E402
from model_lib import ModelError  # noqa: E402


def test_loop_gain_of_known_figures():
    print("G: 0.42 MHz per LSB at 1.1 GHz with a 33 ps stage")
    assert pll.loop_gain(0.42e6, 1.1e9, 33e-12) == pytest.approx(0.2314, rel=1e-3)


@pytest.mark.parametrize("g, mant, exp", [(0.2314, 30, 5), (0.9, 31, 7), (0.1, 17, 3)])
def test_gains_put_kp_g_nearest_the_target(g, mant, exp):
    print(f"KP for G = {g}: {mant} / 2^{exp}")
    assert pll.gains(g) == (mant, exp)
    assert mant * 2.0 ** -exp * g == pytest.approx(pll.KPG_TARGET, rel=0.03)


@pytest.mark.parametrize("g", [0.0, -0.2])
def test_gains_need_a_positive_loop_gain(g):
    print(f"KP for G = {g} fails")
    with pytest.raises(ModelError):
        pll.gains(g)


def test_step_offset_lies_eight_lsb_toward_the_flip():
    print("step: the first pair 8 LSB from a lock point 7.3 tau down the lag side, so 0.7 tau into the lead side")
    blocks = {"lock_offset_s": -7.3 * 30e-12, "tau_s": 30e-12}
    assert pll.step_offset(blocks) == pytest.approx(0.7 * 30e-12)
    assert pll.step_offset(blocks, 4) == pytest.approx(-3.3 * 30e-12)


def waveform_table(references, dividers, end):
    time = np.arange(0, end, 2e-12)
    table = {"time": time}
    for name, edges in (("v(xtop.ckr)", references), ("v(xtop.ckp)", dividers)):
        wave = np.zeros_like(time)
        for edge in edges:
            wave = np.where((time >= edge) & (time < edge + 4e-9), 1.8, wave)
        table[name] = wave
    return table


def test_transistor_offsets_start_at_the_measured_pair():
    print("transistor: pair offsets from the measured edge on, the last pair left out when its divider edge is due")
    references = 5e-9 + 20e-9 * np.arange(pll.MEASURED_EDGE + 5)
    shifts = np.array([40, -120, -60, 10, 20]) * 1e-12
    dividers = np.sort(np.concatenate([references[pll.MEASURED_EDGE:] + shifts, references + 10e-9]))
    table = waveform_table(references, dividers[dividers < references[-1]], references[-1] + 1e-9)
    edges = loop_measure.crossings(table["time"], table["v(xtop.ckr)"], 0.9)
    found = pll.transistor_offsets(table, edges, 1.8)
    assert found == pytest.approx(shifts[:-1], abs=2.5e-12)


def test_transistor_offsets_fail_without_divider_edges():
    print("transistor: a run whose divider stopped fails")
    references = 5e-9 + 20e-9 * np.arange(pll.MEASURED_EDGE + 5)
    table = waveform_table(references, references[:pll.MEASURED_EDGE + 1] + 30e-12, references[-1] + 15e-9)
    edges = loop_measure.crossings(table["time"], table["v(xtop.ckr)"], 0.9)
    with pytest.raises(loop_measure.MeasurementError):
        pll.transistor_offsets(table, edges, 1.8)


def test_reference_head_stops_after_the_release_edge():
    print("reference: one pulse a cycle up to the release edge, then low")
    points = [float(word) for word in re.findall(r"[-+0-9.e]+", pll.reference_head(1.8))]
    times, levels = points[0::2], points[1::2]
    rises = [t for t, level, previous in zip(times[1:], levels[1:], levels) if level == 1.8 and previous == 0]
    assert len(rises) == pll.RELEASE_EDGE + 1
    assert rises[0] == pytest.approx(pll.FIRST_EDGE_S + pll.REFERENCE_EDGE_S)
    assert rises[-1] - rises[0] == pytest.approx(pll.RELEASE_EDGE * 20e-9)
    assert levels[-1] == 0


@pytest.mark.parametrize("text, ratio", [(None, 22), ("21", 21), ("20", 20)])
def test_loop_ratio_from_the_environment(monkeypatch, text, ratio):
    print(f"VETTRA_N = {text}")
    if text is None:
        monkeypatch.delenv("VETTRA_N", raising=False)
    else:
        monkeypatch.setenv("VETTRA_N", text)
    assert pll.loop_ratio() == ratio


@pytest.mark.parametrize("text", ["23", "x", "", "-22"])
def test_loop_ratio_rejects_other_values(monkeypatch, text):
    print(f"VETTRA_N = {text!r} fails")
    monkeypatch.setenv("VETTRA_N", text)
    with pytest.raises(ModelError):
        pll.loop_ratio()


def test_read_values_of_the_control_script(tmp_path):
    print("values: name = number lines, and a missing file fails")
    path = tmp_path / "values.txt"
    path.write_text("divider_edge = 2.28811E-07\nreference_start = 2.29101E-07\n")
    assert pll.read_values(path) == {"divider_edge": pytest.approx(2.28811e-7),
                                     "reference_start": pytest.approx(2.29101e-7)}
    with pytest.raises(ngspice_run.SimulationFailed):
        pll.read_values(tmp_path / "missing.txt")


def test_loop_deck_steps_as_the_block_runs(monkeypatch, tmp_path):
    print("loop deck: the block runs' largest step, KLU, and no device bypass")
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.8"), ("TEMP", "27"),
                        ("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    deck = pll.loop_deck(tmp_path / "vettra_cosim.so", 20e-15, 73e-12, 10e-12)
    tran = next(line.split() for line in deck.splitlines() if line.startswith("tran "))
    assert float(tran[1]) == pytest.approx(pll.dco_lib.STEP_S)
    assert float(tran[4]) == pytest.approx(pll.dco_lib.STEP_S)
    options = [line for line in deck.splitlines() if line.startswith(("option", ".option"))]
    assert any("klu" in line for line in options)
    assert not any("bypass" in line for line in options)


def test_loop_deck_places_the_reference_from_the_predicted_divider_edge(monkeypatch, tmp_path):
    print("loop deck: the measured edge is predicted 10 ring periods after the one before, and the reference "
          "placed offset_s before the flip's pairing")
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "1.8"), ("TEMP", "27"),
                        ("HEADER", "header.spice"), ("NETLIST", "cells.spice"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    deck = pll.loop_deck(tmp_path / "vettra_cosim.so", 20e-15, 73e-12, 10e-12)
    lines = deck.splitlines()
    prediction = next(line for line in lines if line.startswith("let divider_edge = "))
    ratio = pll.FIRST_CYCLE_PERIODS / pll.RING_SPAN_PERIODS
    assert prediction == f"let divider_edge = previous_edge + {ratio:.6f} * ring_span"
    span = next(line for line in lines if line.startswith("meas tran ring_span"))
    assert f"rise={pll.RING_SPAN_PERIODS + 1}" in span and "trig ring val=0" in span
    assert "let ring = v(xtop.ckv_p) - v(xtop.ckv_n)" in lines
    placed = next(line for line in lines if line.startswith("let reference_start = "))
    assert "divider_edge - (7.300000e-11) - (1.000000e-11) - source_delay" in placed
    saved = next(line for line in lines if line.startswith("save "))
    assert all(f"v({bit})" in saved for bit in pll.ERROR_BITS) and len(pll.ERROR_BITS) == 8
