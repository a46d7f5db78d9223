# TDC dither delays and the dithered transfer's slope
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_run  # noqa: E402
import tdc_lib  # noqa: E402
from ngspice_run import say  # noqa: E402
from tdc_lib import MeasurementFailed  # noqa: E402

# The first run takes every dither state at four phases a stage apart about
# the expected lock point, so that the phases less the dither delays lie
# about a quarter stage apart. The second run splits into quarters the steps
# that hold an edge the fit can reach.
PHASES_TAU = (-1.5, -0.5, 0.5, 1.5)
REFINED = 3
WINDOW_TAU = 1.0
BRACKET_TAU = 0.1


def transfer_edges(shifted, stages):
    """Edges of the undithered transfer from cycles at any dither state.

    shifted is each cycle's pin offset less its state's delay and stages its m. Sorted by shifted, m
    must never rise, or the states are not one transfer moved by their delays. Returns the largest m
    and [(edge, bracket, count)]: the midpoint and width of each step between neighbouring cycles
    and the number of codes that it crosses."""
    shifted, stages = np.asarray(shifted, dtype=float), np.asarray(stages)
    if shifted.shape != stages.shape or len(shifted) < 2 or not np.all(np.isfinite(shifted)):
        raise MeasurementFailed("edges need at least two cycles, each with a finite offset and a code")
    order = np.argsort(shifted, kind="stable")
    shifted, stages = shifted[order], stages[order].astype(int)
    if np.any(np.diff(stages) > 0):
        raise MeasurementFailed("the dither states do not form one transfer moved by their delays: "
                                + " ".join(str(m) for m in stages))
    edges = [((shifted[k] + shifted[k + 1]) / 2, shifted[k + 1] - shifted[k], int(stages[k] - stages[k + 1]))
             for k in range(len(stages) - 1) if stages[k] != stages[k + 1]]
    return int(stages[0]), edges


def stages_at(shifted, top, edges):
    """m of the undithered transfer at the shifted offsets."""
    shifted = np.asarray(shifted, dtype=float)
    passed = sum(count * (shifted >= edge) for edge, _, count in edges)
    return top - passed


def averaged_code(phase, top, edges, delays):
    """The logic's e averaged over the four dither states, in LSB, at the given pin offsets."""
    phase = np.asarray(phase, dtype=float)
    total = np.zeros_like(phase)
    for state, delay in enumerate(delays):
        for k, stages in enumerate(np.atleast_1d(stages_at(phase - delay, top, edges))):
            total.flat[k] += tdc_lib.decode(int(stages), False, False, state)
    return total / (4 * len(delays))


def steps(top, edges, delays):
    """Positions and heights (LSB) of the averaged code's steps."""
    found = {}
    for delay in delays:
        for edge, _, count in edges:
            found[edge + delay] = found.get(edge + delay, 0.0) + count / len(delays)
    return sorted(found.items())


def lock_point(top, edges, delays):
    """Pin offset where the averaged code crosses zero, at one of its steps."""
    places = [place for place, _ in steps(top, edges, delays)]
    if not places:
        raise MeasurementFailed("the averaged code has no step")
    below = averaged_code([places[0] - 1e-15], top, edges, delays)[0]
    for place in places:
        above = averaged_code([place + 1e-15], top, edges, delays)[0]
        if below < 0 <= above:
            return place
        below = above
    raise MeasurementFailed("the averaged code does not cross zero")


def slope(top, edges, delays, center, half_width):
    """Least-squares slope (LSB per unit of offset) of the averaged code over center +/- half_width.

    The code is a staircase, so the fit over a continuous span is exact: a step of height h at p
    adds 6 h (w^2 - (p - c)^2) / (2 w)^3."""
    if not half_width > 0:
        raise MeasurementFailed("the fit needs a positive span")
    total = 0.0
    for place, height in steps(top, edges, delays):
        if abs(place - center) < half_width:
            total += height * (half_width ** 2 - (place - center) ** 2)
    return 6 * total / (2 * half_width) ** 3


def covered(shifted, edges, low, high, bracket):
    """Check that the cycles reach past low and high and that every edge between them is bracketed within bracket."""
    if not (min(shifted) < low and max(shifted) > high):
        raise MeasurementFailed("the cycles do not reach over the whole fit")
    wide = [edge for edge, width, _ in edges if low - width / 2 <= edge <= high + width / 2 and width > bracket]
    if wide:
        raise MeasurementFailed(f"{len(wide)} edges in the fit are bracketed more coarsely than {bracket:.3g}")


def main():
    corner = ngspice_run.corner()
    phases = [-tdc_lib.LOCK_TAU + phase for phase in PHASES_TAU]
    offsets = [phase for phase in phases for _ in range(tdc_lib.DITHER_STATES)]
    # step the states down at each phase, so that the phase less the delay rises through the run
    states = list(reversed(range(tdc_lib.DITHER_STATES))) * len(phases)
    say(f"dither {corner['corner']}: calibration cycle, then the {tdc_lib.DITHER_STATES} dither states at each of "
        f"{len(phases)} phases {' '.join(f'{phase:+.2f}' for phase in phases)} tau")
    values, rows = tdc_lib.sweep_at("tdc_dither", offsets, max_step="500p", states=states)
    tau = values["tau_line"]
    if any(row[2] or row[3] for row in rows):
        raise ngspice_run.SimulationFailed("lead or pend set near the lock point, where the divider comes first")

    # measure each state's added delay
    delays = tdc_lib.state_delays([row[6] for row in rows], states, tau)
    differences = [later - earlier for earlier, later in zip(delays, delays[1:])]
    say("  dither delays " + " ".join(f"{delay / tau:.3f}" for delay in delays) + " tau, steps "
        + " ".join(f"{step / tau:.3f}" for step in differences) + " tau")
    for phase in phases:
        these = [(row, state) for row, state, offset in zip(rows, states, offsets) if offset == phase]
        mean = np.mean([tdc_lib.decode(row[1], row[2], row[3], state) for row, state in these]) / 4
        say(f"  phase {phase:+.2f} tau: m " + " ".join(str(row[1]) for row, _ in these)
            + f", averaged e {mean:+.3f} LSB")

    # split the steps near the lock point
    shifted = [row[0] - delays[state] for row, state in zip(rows, states)]
    stages = [row[1] for row in rows]
    top, edges = transfer_edges(shifted, stages)
    lock = lock_point(top, edges, delays)
    low, high = lock - WINDOW_TAU * tau - delays[-1], lock + WINDOW_TAU * tau
    scale, origin = np.polyfit(offsets, [row[0] for row in rows], 1)
    extra = sorted((edge - width / 2 + width * j / (REFINED + 1) - origin) / scale
                   for edge, width, _ in edges if low - width / 2 <= edge <= high + width / 2
                   for j in range(1, REFINED + 1))
    say(f"dither {corner['corner']}: {len(extra)} undithered offsets that split the steps near the lock point")
    if extra:
        _, more = tdc_lib.sweep_at("tdc_dither_refine", extra, max_step="500p",
                                   known=(values["center_source"], values["tau_line"]))
        rows, states = rows + more, states + [0] * len(more)
        shifted += [row[0] for row in more]
        stages += [row[1] for row in more]
    if any(row[2] or row[3] for row in rows):
        raise ngspice_run.SimulationFailed("lead or pend set near the lock point, where the divider comes first")

    # fit the averaged code about the lock point
    top, edges = transfer_edges(shifted, stages)
    lock = lock_point(top, edges, delays)
    low, high = lock - WINDOW_TAU * tau - delays[-1], lock + WINDOW_TAU * tau
    covered(shifted, edges, low, high, BRACKET_TAU * tau)
    gain = slope(top, edges, delays, lock, WINDOW_TAU * tau) * tau
    near = [(edge, count) for edge, _, count in edges if low - tau <= edge <= high + tau]
    say("  edges near the lock point " + " ".join(f"{(edge - lock) / tau:+.3f}" for edge, _ in near) + " tau")
    widths = {top - sum(count for edge, _, count in edges if edge <= left): (right - left) / tau
              for (left, _, _), (right, _, _) in zip(edges, edges[1:])}
    if 8 not in widths:
        raise MeasurementFailed("no bin of 8 stages below the lock point")
    say("  bins " + ", ".join(f"m {stage}: {width:.3f} tau" for stage, width in sorted(widths.items())))
    say(f"  lock point at {lock * 1e12:.2f} ps, slope {gain:.4f} LSB per tau over +/-{WINDOW_TAU:g} tau")

    print(f"tau_ps = {tau * 1e12:.3f}")
    for state, delay in enumerate(delays[1:], start=1):
        print(f"dither_delay{state}_tau = {delay / tau:.4f}")
    for state, step in enumerate(differences, start=1):
        print(f"dither_step{state}_tau = {step / tau:.4f}")
    print(f"dither_step_min_tau = {min(differences) / tau:.4f}")
    print(f"dither_step_max_tau = {max(differences) / tau:.4f}")
    print(f"dither_slope = {gain:.4f}")
    print(f"lock_offset_ps = {lock * 1e12:.3f}")
    print(f"lock_bin_tau = {widths[8]:.4f}")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
