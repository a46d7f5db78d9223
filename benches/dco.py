#!/usr/bin/env python3
# DCO band map, step response, wake-up, cold start and tail noise
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import say  # noqa: E402

MAP_FINES = (0, dco_lib.FINES - 1)
GAIN_BAND = dco_lib.GAIN_BAND
CENTRE = dco_lib.AUX_CENTRE


GAIN_CODES = [(GAIN_BAND, 0, CENTRE), (GAIN_BAND, 64, CENTRE), (GAIN_BAND, 64, CENTRE + 1),
              (GAIN_BAND, dco_lib.FINES - 1, CENTRE)]


def map_points():
    """Every band at fine 0 and 127, in a snake so that a band change keeps the fine code,
    then the gain band's codes for K and the auxiliary unit."""
    points = []
    for band in range(dco_lib.BANDS):
        fines = MAP_FINES if band % 2 == 0 else MAP_FINES[::-1]
        points += [(band, fine, CENTRE) for fine in fines]
    return points + GAIN_CODES


def consistency(name, final, found):
    """Report how far a settling run's own final frequency lies from the sweep's at the same code."""
    sweep = found[(GAIN_BAND, 64, CENTRE)]
    say(f"dco: {name} ends at {final / 1e9:.5f} GHz, {(final / sweep - 1) * 1e6:+.0f} ppm from the sweep")


def centre(found, band):
    return (found[(band, 0, CENTRE)] + found[(band, dco_lib.FINES - 1, CENTRE)]) / 2


def main():
    corner = ngspice_run.corner()
    folder = Path(corner["dir"])
    for stage, real in dco_lib.real_loads().items():
        say(f"dco: {stage} load is " + ("the transistor block" if real else "a 15 fF bench capacitor per output"))

    # map and fine steps in one run
    points = map_points()
    say(f"dco: {len(points)} codes and {len(dco_lib.STEP_CODES)} fine steps in one run at {corner['corner']}")
    result = dco_lib.sweep(points, steps=dco_lib.STEP_CODES, name="dco_sweep", precise=GAIN_CODES)
    found = result["map"]
    say(f"dco: sweep done, {ngspice_run.cpu_minutes():.2f} CPU minutes so far")

    with open(folder / "band_map.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band"] + [f"fine{fine}_ghz" for fine in MAP_FINES] + ["supply_ma"])
        for band in range(dco_lib.BANDS):
            writer.writerow([band] + [f"{found[(band, fine, CENTRE)] / 1e9:.6f}" for fine in MAP_FINES]
                            + [f"{result['current'][(band, 0, CENTRE)] * 1e3:.4f}"])

    # coverage and overlap, with each band's centre between fine 0 and 127 as its position
    low = min(found.values())
    high = max(found.values())
    table = dict(found)
    for band in range(dco_lib.BANDS):
        table[(band, 64, CENTRE)] = centre(found, band)
    overlap, worst = dco_lib.worst_overlap(table)
    say(f"dco: least overlap between bands {worst} and {worst + 1}")

    # gains at the gain band
    gain = (found[(GAIN_BAND, dco_lib.FINES - 1, CENTRE)] - found[(GAIN_BAND, 0, CENTRE)]) / (dco_lib.FINES - 1)
    aux_step = (found[(GAIN_BAND, 64, CENTRE + 1)] - found[(GAIN_BAND, 64, CENTRE)]) / gain
    lag, settle, memory = dco_lib.step_response(result, gain)
    for hold in result["holds"]:
        if hold["from"] is not None:
            say(f"dco: fine {hold['from']} to {hold['fine']}: {hold['settle_lsb']:.3f} LSB off after 20 ns"
                + (f", lag {hold['lag_s'] * 1e9:.3f} ns" if "lag_s" in hold else ""))
    say(f"dco: one code's final frequency differs by up to {memory:.3f} LSB with the code it came from")

    # supply current nearest 1.1 GHz
    near = min(found, key=lambda code: abs(found[code] - 1.1e9))
    say(f"dco: {result['current'][near] * 1e3:.3f} mA from the DCO supply at band {near[0]}, fine {near[1]} "
        f"({found[near] / 1e9:.4f} GHz), tail at {result['tail'][near]:.3f} V")

    # wake-up and cold start
    wake_s, wake_hz = dco_lib.wake(GAIN_BAND, 64, CENTRE)
    consistency("wake-up", wake_hz, found)
    say(f"dco: wake-up to {dco_lib.WAKE_TOLERANCE:.1%} of {wake_hz / 1e9:.5f} GHz in {wake_s * 1e9:.1f} ns, "
        f"{ngspice_run.cpu_minutes():.2f} CPU minutes so far")
    start_s, start_hz = dco_lib.cold_start(GAIN_BAND, 64, CENTRE)
    consistency("cold start", start_hz, found)
    say(f"dco: cold start to {dco_lib.START_TOLERANCE:.1%} of {start_hz / 1e9:.5f} GHz in {start_s * 1e9:.1f} ns, "
        f"{ngspice_run.cpu_minutes():.2f} CPU minutes so far")

    # tail current noise at the running tail voltage
    noise, tail_a = dco_lib.tail_noise(GAIN_BAND, 64, CENTRE, tail_v=result["tail"][(GAIN_BAND, 64, CENTRE)])
    say(f"dco: tail carries {tail_a * 1e3:.3f} mA at {result['tail'][(GAIN_BAND, 64, CENTRE)]:.3f} V")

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
    print(f"tail_noise_pa = {noise * 1e12:.2f}")
    print(f"supply_ma = {result['current'][near] * 1e3:.4f}")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationFailed, OSError, ValueError, KeyError) as error:
        say(f"dco: {error}")
        sys.exit(1)
