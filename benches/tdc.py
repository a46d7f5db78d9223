# TDC transfer and stage delay
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edge_noise  # noqa: E402
import ngspice_run  # noqa: E402
import tdc_lib  # noqa: E402
from ngspice_run import say  # noqa: E402

CYCLES = 16
STEP_TAU = 0.18


def error_code(row):
    """The logic's decode, e = s (2m + 1) in half LSBs."""
    return (1 if row[2] else -1) * (2 * row[1] + 1)


def bin_edge(rows, first, direction):
    """Offset where the code first changes, walking from row first in the given direction."""
    code = error_code(rows[first])
    k = first
    while 0 <= k + direction < len(rows):
        if error_code(rows[k + direction]) != code:
            return (rows[k][0] + rows[k + direction][0]) / 2
        k += direction
    raise ngspice_run.SimulationFailed("a bin at zero reaches the end of the sweep")


def main():
    corner = ngspice_run.corner()
    say(f"tdc {corner['corner']}: calibration cycle, then {CYCLES} offsets {STEP_TAU} tau apart")
    # the edges set their own time steps, so a long step between them only saves time
    values, rows = tdc_lib.sweep("tdc_sweep", CYCLES, STEP_TAU, max_step="500p")
    for offset, stages, lead, pend, bubbles, line in rows:
        say(f"  offset {offset * 1e12:8.2f} ps  m {stages:2d}  lead {int(lead)}  pend {int(pend)}  bubbles {bubbles}")

    # check that every pair completed and every code is a thermometer
    if any(row[3] for row in rows):
        raise ngspice_run.SimulationFailed("pend still set at the sampling edge")
    if any(row[4] for row in rows):
        say(f"  warning: {sum(row[4] for row in rows)} bubbles in the thermometer codes")

    # average the stage delay of the line over the cycles
    lines = [row[5] for row in rows]
    if any(line != line for line in lines):
        raise ngspice_run.SimulationFailed("line delay missing in a cycle")
    tau = sum(lines) / len(lines)

    # find the zero crossing and the bins that touch it
    flip, after = tdc_lib.lead_flip(rows)
    widths = (bin_edge(rows, after, 1) - flip, flip - bin_edge(rows, after - 1, -1))
    near = lambda target: min(rows, key=lambda row: abs(row[0] - target))  # noqa: E731
    code_plus = error_code(near(flip + 0.3 * tau))
    code_minus = error_code(near(flip - 0.3 * tau))

    say(f"  reference buffer delay {values['refbuf_delay'] * 1e12:.1f} ps")
    say(f"  supply current: tdc {-values['tdc_current'] * 1e6:.1f} uA, reference buffer {-values['ref_current'] * 1e6:.1f} uA")
    say(f"  zero bins {widths[0] / tau:.2f} tau (lead) and {widths[1] / tau:.2f} tau (lag)")

    # estimate the white jitter of the reference buffer and the TDC's two paths
    paths, _ = edge_noise.tdc_edges(corner["dir"], retime=False)
    say("  edge jitter estimates (white, from .noise at each stage's threshold): "
        + ", ".join(f"{name} {paths[name][0] * 1e15:.0f} fs" for name in ("reference", "tdc_start", "tdc_stop")))
    times = os.times()
    say(f"  ngspice CPU {times.children_user + times.children_system:.0f} s")

    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"offset_ps = {flip * 1e12:.3f}")
    print(f"zero_bin_tau = {max(widths) / tau:.3f}")
    print(f"code_plus = {code_plus}")
    print(f"code_minus = {code_minus}")
    print(f"edge_reference_fs = {paths['reference'][0] * 1e15:.1f}")
    print(f"edge_tdc_start_fs = {paths['tdc_start'][0] * 1e15:.1f}")
    print(f"edge_tdc_stop_fs = {paths['tdc_stop'][0] * 1e15:.1f}")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")


main()
