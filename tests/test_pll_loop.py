# Loop bench settings tests
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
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


def test_bin_centre_of_known_edges():
    print("bin 8 between edges 7.5 and 8.5 tau")
    edges = [(k + 0.5) * 30e-12 for k in range(16)]
    assert pll.bin_centre(edges, 8) == pytest.approx(8 * 30e-12)
    uneven = [30e-12 * k for k in (0.4, 1.0, 2.2, 3.0, 3.9, 5.1, 6.0, 7.3, 8.9, 9.5, 11, 12, 13, 14, 15, 16)]
    assert pll.bin_centre(uneven, 8) == pytest.approx(30e-12 * (7.3 + 8.9) / 2)


@pytest.mark.parametrize("stage", [0, 16])
def test_bin_centre_outside_the_edges_fails(stage):
    print(f"no bin {stage}")
    with pytest.raises(ModelError):
        pll.bin_centre([30e-12 * (k + 1) for k in range(16)], stage)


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
    deck = pll.loop_deck(tmp_path / "vettra_cosim.so", 20e-15, -127e-12, 260e-12)
    tran = next(line.split() for line in deck.splitlines() if line.startswith("tran "))
    assert float(tran[1]) == pytest.approx(pll.dco_lib.STEP_S)
    assert float(tran[4]) == pytest.approx(pll.dco_lib.STEP_S)
    options = [line for line in deck.splitlines() if line.startswith(("option", ".option"))]
    assert any("klu" in line for line in options)
    assert not any("bypass" in line for line in options)
