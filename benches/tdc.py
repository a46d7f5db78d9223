# TDC transfer and stage delay
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import edge_noise  # noqa: E402
import ngspice_run  # noqa: E402
import tdc_lib  # noqa: E402
from ngspice_run import say  # noqa: E402

# The first run sweeps the line in steps of 0.3 tau over 3.6 tau either side
# of where the lock point is expected, LOCK_TAU stages on the divider-first
# side, and takes two cycles about the arbiter's flip and one 26 tau beyond
# the lock point on either side, past the line's 16 stages. The second run
# splits the steps that hold the zero crossing and the far edges of its two
# bins into quarters.
LINE_STEP_TAU = 0.3
LINE_CYCLES = 12
FLIP_TAU = (-0.2, 0.2)
FULL_SCALE_TAU = 26.0
REFINED = 3


def error_code(row):
    """The logic's decode with no dither, in half LSBs."""
    return tdc_lib.decode(row[1], row[2], row[3]) // 2


def bin_edge(rows, first, direction):
    """Offset where the code first changes, walking from row first in the given direction."""
    code = error_code(rows[first])
    k = first
    while 0 <= k + direction < len(rows):
        if error_code(rows[k + direction]) != code:
            return (rows[k][0] + rows[k + direction][0]) / 2
        k += direction
    raise ngspice_run.SimulationFailed("a bin at zero reaches the end of the sweep")


def sweep_offsets():
    """Offsets of the first run in tau from where up and dn coincide, and the span of the line in it."""
    line = [-tdc_lib.LOCK_TAU + k * LINE_STEP_TAU for k in range(-LINE_CYCLES, LINE_CYCLES + 1)]
    offsets = [-tdc_lib.LOCK_TAU - FULL_SCALE_TAU] + line + list(FLIP_TAU) + [-tdc_lib.LOCK_TAU + FULL_SCALE_TAU]
    return offsets, (line[0], line[-1])


def zero_crossing(rows):
    """Index of the first row at or above zero, where the code steps from -1 to +1."""
    codes = [error_code(row) for row in rows]
    steps = [k for k in range(1, len(rows)) if codes[k - 1] < 0 < codes[k]]
    if len(steps) != 1 or (codes[steps[0] - 1], codes[steps[0]]) != (-1, 1):
        raise ngspice_run.SimulationFailed("the code does not cross zero once from -1 to +1: "
                                           + " ".join(f"{code:+d}" for code in codes))
    return steps[0]


def main():
    corner = ngspice_run.corner()
    offsets, span = sweep_offsets()
    say(f"tdc {corner['corner']}: calibration cycle, then {2 * LINE_CYCLES + 1} offsets {LINE_STEP_TAU} tau apart "
        f"about {-tdc_lib.LOCK_TAU:g} tau, {len(FLIP_TAU)} about the flip and +/-{FULL_SCALE_TAU:g} tau beyond")
    # the edges set their own time steps, so a long step between them only saves time
    values, rows = tdc_lib.sweep_at("tdc_sweep", offsets, max_step="500p")

    # split the brackets of the zero crossing and of its bins' far edges
    line = [k for k, offset in enumerate(offsets) if span[0] <= offset <= span[1]]
    codes = [error_code(rows[k]) for k in line]
    extra = tdc_lib.refine_offsets([offsets[k] for k in line], codes, ((-3, -1), (-1, 1), (1, 3)), REFINED)
    say(f"tdc {corner['corner']}: {len(extra)} offsets that split the steps about the zero crossing")
    _, more = tdc_lib.sweep_at("tdc_refine", extra, max_step="500p",
                               known=(values["center_source"], values["tau_line"]))
    both, requested = rows + more, offsets + extra
    order = sorted(range(len(both)), key=lambda k: both[k][0])
    merged = [both[k] for k in order]
    on_line = [span[0] <= requested[k] <= span[1] for k in order]
    for (offset, stages, lead, pend, bubbles, _, _), inside in zip(merged, on_line):
        say(f"  offset {offset * 1e12:8.2f} ps  m {stages:2d}  lead {int(lead)}  pend {int(pend)}  "
            f"bubbles {bubbles}{'' if inside else '  (off the line)'}")

    # check that every pair completed and every code is a thermometer
    if any(row[3] for row in merged):
        raise ngspice_run.SimulationFailed("pend still set at the sampling edge")
    if any(row[4] for row in merged):
        say(f"  warning: {sum(row[4] for row in merged)} bubbles in the thermometer codes")

    # average the stage delay of the line over the cycles on it
    lines = [row[5] for row, inside in zip(merged, on_line) if inside]
    if any(line != line for line in lines):
        raise ngspice_run.SimulationFailed("line delay missing in a cycle")
    tau = sum(lines) / len(lines)

    # find the zero crossing, the bins that touch it and the arbiter's flip
    after = zero_crossing(merged)
    zero = (merged[after - 1][0] + merged[after][0]) / 2
    widths = (bin_edge(merged, after, 1) - zero, zero - bin_edge(merged, after - 1, -1))
    near = lambda target: min(merged, key=lambda row: abs(row[0] - target))  # noqa: E731
    code_plus = error_code(near(zero + 0.3 * tau))
    code_minus = error_code(near(zero - 0.3 * tau))
    flip, _ = tdc_lib.lead_flip(merged)

    say(f"  reference buffer delay {values['refbuf_delay'] * 1e12:.1f} ps")
    say(f"  supply current: tdc {-values['tdc_current'] * 1e6:.1f} uA, reference buffer {-values['ref_current'] * 1e6:.1f} uA")
    say(f"  zero crossing at {zero * 1e12:.2f} ps, {(flip - zero) / tau:.2f} tau below the arbiter's flip "
        f"at {flip * 1e12:.2f} ps")
    say(f"  zero bins {widths[0] / tau:.2f} tau (above) and {widths[1] / tau:.2f} tau (below)")

    # judge the transfer over the line and beyond it
    measured = [row[0] for row in merged]
    codes = [error_code(row) for row in merged]
    monotonic = tdc_lib.monotonic(measured, codes)
    swept = [k for k, inside in enumerate(on_line) if inside]
    line_offsets = [measured[k] for k in swept]
    line_codes = [codes[k] for k in swept]
    extremes = None
    if monotonic:
        extremes = tdc_lib.bin_extremes(line_offsets, line_codes, tau)
        for code, width in tdc_lib.bins(line_offsets, line_codes):
            say(f"  bin {code:+3d}  {width / tau:.2f} tau")
    else:
        say("  the code steps backwards, so no bin widths: " + " ".join(f"{code:+d}" for code in codes))
    reach = tdc_lib.reach(line_offsets, zero, tau)
    say(f"  line swept from {(line_offsets[0] - zero) / tau:+.2f} to {(line_offsets[-1] - zero) / tau:+.2f} tau, "
        f"full scale {codes[0]:+d} at {(measured[0] - zero) / tau:+.1f} tau and {codes[-1]:+d} at "
        f"{(measured[-1] - zero) / tau:+.1f} tau")

    # estimate the white jitter of the reference buffer and the TDC's two paths
    paths, _ = edge_noise.tdc_edges(corner["dir"], retime=False)
    say("  edge jitter estimates (white, from .noise at each stage's threshold): "
        + ", ".join(f"{name} {paths[name][0] * 1e15:.0f} fs" for name in ("reference", "tdc_start", "tdc_stop")))
    times = os.times()
    say(f"  ngspice CPU {times.children_user + times.children_system:.0f} s")

    print(f"tau_ps = {tau * 1e12:.3f}")
    print(f"tdc_ma = {-values['tdc_current'] * 1e3:.4f}")
    print(f"refbuf_ma = {-values['ref_current'] * 1e3:.4f}")
    print(f"offset_ps = {zero * 1e12:.3f}")
    print(f"flip_ps = {flip * 1e12:.3f}")
    print(f"zero_bin_tau = {max(widths) / tau:.3f}")
    print(f"code_plus = {code_plus}")
    print(f"code_minus = {code_minus}")
    print(f"transfer_monotonic = {monotonic}")
    if extremes:
        print(f"widest_bin_tau = {extremes[0]:.3f}")
        print(f"narrowest_bin_tau = {extremes[1]:.3f}")
    print(f"reach_tau = {reach:.3f}")
    print(f"full_scale_plus = {codes[-1]}")
    print(f"full_scale_minus = {codes[0]}")
    print(f"edge_reference_fs = {paths['reference'][0] * 1e15:.1f}")
    print(f"edge_tdc_start_fs = {paths['tdc_start'][0] * 1e15:.1f}")
    print(f"edge_tdc_stop_fs = {paths['tdc_stop'][0] * 1e15:.1f}")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
