#!/usr/bin/env python3
# DCO band map, step response, wake-up, cold start, pushing and noise
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
import dco_noise  # noqa: E402
import model_lib  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import say  # noqa: E402

MAP_FINES = (0, dco_lib.FINES - 1)
GAIN_BAND = dco_lib.GAIN_BAND
CENTRE = dco_lib.AUX_CENTRE
WAKE_CODE = (GAIN_BAND, 64, CENTRE)
AUX_CODE = (GAIN_BAND, 64, CENTRE + 1)

# The map takes one whole cycle a code, from rising or falling crossings, and
# changes the fine code only once, because a full-scale fine change still
# leaves several hundred ppm after 1.5 ns, where a band change has settled.
# The prescaler's ten-cycle pattern moves one cycle by up to about 250 ppm, a
# hundredth of a band step.
MAP_CYCLES = 1
BAND_SETTLE_S = 1.5e-9
FINE_SETTLE_S = 4e-9

# The small steps start from the last map point, fine 64, so they need no
# setup hold. K comes from the ends of the full-scale steps' holds.
STEPS = ((64, 63), (63, 64), (0, dco_lib.FINES - 1), (dco_lib.FINES - 1, 0))

# The sweep opens with the wake-up from standby at the gain band's code. The
# code stays until the DCO's own timer has released the mirror filters' short
# (0.09 to 0.14 us after en at tt, ss and ff) and the ring has shown SETTLED_TAIL_S more. A
# code change near the release would kick the gates just as the filters
# close, and the filters would hold that error through the map.
WAKE_RECORD_S = 195e-9
START_RUN_S = 215e-9

PUSH_CODE = WAKE_CODE
PUSH_STEP_V = 0.05

# In lock the fine code's sigma-delta moves the frequency along the DAC's own
# steps, so the loop's gain is the local gain over a few codes. It is taken
# across each major carry, from one code below it to two above, against the
# mean over the operating part of the fine range, 24 to 103.
CARRIES = (31, 63, 95)
OPERATING_FINES = (24, 103)


def map_points():
    """One aux unit up from the wake-up's code, every band at fine 127, every band at fine 0 back down,
    then the wake-up's code again."""
    points = [(band, MAP_FINES[1], CENTRE) for band in range(dco_lib.BANDS)]
    points += [(band, MAP_FINES[0], CENTRE) for band in reversed(range(dco_lib.BANDS))]
    return [AUX_CODE] + points + [WAKE_CODE]


def hold_end(holds, fine):
    """End frequency of the last hold of one fine code that a step reached."""
    ends = [hold["frequency_end"] for hold in holds if hold["fine"] == fine and hold["from"] is not None]
    if not ends:
        raise dco_lib.MeasurementFailed(f"no step ends at fine {fine}")
    return ends[-1]


def consistency(name, final, found):
    """Report how far a settling run's own final frequency lies from the map's at the same code."""
    sweep = found[WAKE_CODE]
    say(f"dco: {name} ends at {final / 1e9:.5f} GHz, {(final / sweep - 1) * 1e6:+.0f} ppm from the map")


def carry_gains(band):
    """Local gain across each major carry, over the mean gain from fine 24 to 103."""
    codes = [OPERATING_FINES[0]] + [code for carry in CARRIES for code in (carry - 1, carry + 2)]
    codes.append(OPERATING_FINES[1])
    points = [((band, code, CENTRE), model_lib.BIT_CYCLES) for code in codes]
    # Hold the first code past the filters' release, as the sweep does, so no window straddles it.
    held = model_lib.dco_run("dco_carries", Path(ngspice_run.corner()["dir"]) / "carries", points,
                             model_lib.slowest_guess, start="wake", start_code=points[0][0],
                             wake_s=WAKE_RECORD_S)["map"]
    frequency = {code: held[(band, code, CENTRE)] for code in codes}
    mean = (frequency[OPERATING_FINES[1]] - frequency[OPERATING_FINES[0]]) / (OPERATING_FINES[1] - OPERATING_FINES[0])
    return {carry: (frequency[carry + 2] - frequency[carry - 1]) / 3 / mean for carry in CARRIES}, mean


def centre(found, band):
    return (found[(band, 0, CENTRE)] + found[(band, dco_lib.FINES - 1, CENTRE)]) / 2


def main():
    corner = ngspice_run.corner()
    folder = Path(corner["dir"])
    for stage, real in dco_lib.real_loads().items():
        say(f"dco: {stage} load is " + ("the transistor block" if real else "a 15 fF bench capacitor per output"))

    # run the wake-up, map and fine steps
    points = map_points()
    say(f"dco: wake-up, {len(points)} codes and {len(STEPS)} fine steps in one run at {corner['corner']}")
    wake_end = dco_lib.WAKE_AT_S + WAKE_RECORD_S
    result = dco_lib.sweep(points, steps=STEPS, name="dco_sweep", precise=[AUX_CODE, WAKE_CODE],
                           map_cycles=MAP_CYCLES, band_settle_s=BAND_SETTLE_S, fine_settle_s=FINE_SETTLE_S,
                           boost_s=0.0, en=dco_lib.wake_enable(corner["vdd"]), lead=(WAKE_CODE, wake_end),
                           kick_ring=False, either_edge=True)
    found = result["map"]
    say(f"dco: sweep done, {ngspice_run.cpu_minutes():.2f} CPU minutes so far")

    with open(folder / "band_map.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band"] + [f"fine{fine}_ghz" for fine in MAP_FINES] + ["supply_ma"])
        for band in range(dco_lib.BANDS):
            writer.writerow([band] + [f"{found[(band, fine, CENTRE)] / 1e9:.6f}" for fine in MAP_FINES]
                            + [f"{result['current'][(band, 0, CENTRE)] * 1e3:.4f}"])

    # find coverage and overlap, each band placed at its centre between fine 0 and 127
    low = min(found.values())
    high = max(found.values())
    table = dict(found)
    for band in range(dco_lib.BANDS):
        table[(band, 64, CENTRE)] = centre(found, band)
    overlap, worst = dco_lib.worst_overlap(table)
    say(f"dco: least overlap between bands {worst} and {worst + 1}")

    # Time the wake-up against its own last windows, which follow the filters' release at the
    # code held since en. The map's value of that code carries the kicks of every code change.
    wake_s, final = dco_lib.wake_settling(result["edges"], dco_lib.WAKE_AT_S, wake_end)
    record = result["table"]
    release = dco_lib.release_time(record["time"], record["v(xdco.short)"], corner["vdd"], dco_lib.WAKE_AT_S)
    if release > wake_end - dco_lib.SETTLED_TAIL_S:
        raise dco_lib.MeasurementFailed(f"the filter short releases {(release - dco_lib.WAKE_AT_S) * 1e9:.0f} ns "
                                        "after en, too near the end of the wake-up record")
    say(f"dco: wake-up to {dco_lib.WAKE_TOLERANCE:.1%} of {final / 1e9:.5f} GHz in {wake_s * 1e9:.1f} ns, "
        f"filter short released {(release - dco_lib.WAKE_AT_S) * 1e9:.0f} ns after en")
    consistency("wake-up", final, found)

    # take K from the full-scale steps and the aux unit against the wake-up's last windows
    gain = (hold_end(result["holds"], dco_lib.FINES - 1) - hold_end(result["holds"], 0)) / (dco_lib.FINES - 1)
    aux_step = (found[AUX_CODE] - final) / gain
    lag, settle, memory = dco_lib.step_response(result, gain)
    for hold in result["holds"]:
        if hold["from"] is not None:
            say(f"dco: fine {hold['from']} to {hold['fine']}: {hold['settle_lsb']:.3f} LSB off after 20 ns"
                + (f", lag {hold['lag_s'] * 1e9:.3f} ns" if "lag_s" in hold else ""))
    say(f"dco: one code's final frequency differs by up to {memory:.3f} LSB with the code it came from")

    # local gain across the major carries
    gains, mean = carry_gains(GAIN_BAND)
    say(f"dco: at band {GAIN_BAND}, {mean / 1e3:.1f} kHz a code from fine 24 to 103; across the carries "
        + ", ".join(f"{carry} to {carry + 1}: {ratio:.3f}" for carry, ratio in gains.items())
        + f" of it, {ngspice_run.cpu_minutes():.2f} CPU minutes so far")

    # report the supply current nearest 1.1 GHz
    near = min(found, key=lambda code: abs(found[code] - 1.1e9))
    say(f"dco: {result['current'][near] * 1e3:.3f} mA from the DCO supply at band {near[0]}, fine {near[1]} "
        f"({found[near] / 1e9:.4f} GHz), tail at {result['tail'][near]:.3f} V")

    # time the cold start against the wake-up's final frequency
    details = {}
    start_s, _ = dco_lib.cold_start(*WAKE_CODE, final_hz=final, run_s=START_RUN_S, details=details)
    consistency("cold start", details["end_hz"], found)
    say(f"dco: cold start to {dco_lib.START_TOLERANCE:.1%} of {final / 1e9:.5f} GHz in {start_s * 1e9:.1f} ns, "
        f"{ngspice_run.cpu_minutes():.2f} CPU minutes so far")

    # find the tail current noise at the running tail voltage
    noise, tail_a = dco_lib.tail_noise(*WAKE_CODE, tail_v=result["tail"][WAKE_CODE])
    say(f"dco: tail carries {tail_a * 1e3:.3f} mA at {result['tail'][WAKE_CODE]:.3f} V")

    # move the whole supply, then the DCO's alone, by PUSH_STEP_V either side
    below, above = corner["vdd"] - PUSH_STEP_V, corner["vdd"] + PUSH_STEP_V
    settings = [{"vdd": below, "vdd_dco": below}, {"vdd": above, "vdd_dco": above}, {"vdd_dco": below},
                {"vdd_dco": above}]
    held = [each[PUSH_CODE] for each in dco_lib.held_frequencies([PUSH_CODE], settings, name="dco_push")]
    push = dco_lib.pushing(held[0], held[1], below, above)
    push_dco = dco_lib.pushing(held[2], held[3], below, above)
    say(f"dco: at band {PUSH_CODE[0]}, fine {PUSH_CODE[1]}, aux {PUSH_CODE[2]}: {held[0] / 1e9:.5f} and "
        f"{held[1] / 1e9:.5f} GHz at {below:.2f} and {above:.2f} V, {held[2] / 1e9:.5f} and {held[3] / 1e9:.5f} GHz "
        f"with the DCO's supply alone moved, {ngspice_run.cpu_minutes():.2f} CPU minutes so far")

    # estimate the phase noise at the gain band's code
    estimate = dco_noise.estimate(folder, *WAKE_CODE)
    say(f"dco: L(1 MHz) {estimate['pn_1mhz_dbc']:.1f} dBc/Hz is an estimate from kicks and frozen-cycle noise, "
        "not a measured spectrum")

    print(f"low_ghz = {low / 1e9:.4f}")
    print(f"high_ghz = {high / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"k_mhz = {gain / 1e6:.4f}")
    print(f"settle_lsb = {settle:.4f}")
    print(f"memory_lsb = {memory:.4f}")
    print(f"lag_ns = {lag * 1e9:.4f}")
    print(f"wake_us = {wake_s * 1e6:.4f}")
    print(f"start_us = {start_s * 1e6:.4f}")
    print(f"aux_step_lsb = {aux_step:.3f}")
    print(f"carry_gain_min = {min(gains.values()):.4f}")
    print(f"carry_gain_max = {max(gains.values()):.4f}")
    print(f"tail_noise_pa = {noise * 1e12:.2f}")
    print(f"push_mhz_per_v = {push / 1e6:.2f}")
    print(f"push_dco_only_mhz_per_v = {push_dco / 1e6:.2f}")
    print(f"supply_ma = {result['current'][near] * 1e3:.4f}")
    print(f"dco_isf_rms = {estimate['isf_rms']:.4f}")
    print(f"dco_isf_dc = {estimate['isf_dc']:.4f}")
    print(f"dco_noise_fit_db = {estimate['fit_error_db']:.3f}")
    print(f"dco_pn_1mhz_dbc = {estimate['pn_1mhz_dbc']:.2f}")
    print(f"noise_cpu_min = {estimate['cpu_min']:.2f}")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationFailed, OSError, ValueError, KeyError) as error:
        say(f"dco: {error}")
        sys.exit(1)
