#!/usr/bin/env python3
# DCO band map
import csv
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import dco_lib  # noqa: E402
import ngspice_run  # noqa: E402
from ngspice_run import say  # noqa: E402

FINE_CODES = (0, 64, 127)
GAIN_BAND = 16


def main():
    corner = ngspice_run.corner()
    folder = Path(corner["dir"])
    loads = dco_lib.real_loads()
    for stage, real in loads.items():
        say(f"dco: {stage} load is " + ("the transistor block" if real else "a 15 fF bench capacitor per output"))

    # measure every band at three fine codes in one run
    points = [(band, fine) for band in range(dco_lib.BANDS) for fine in FINE_CODES]
    say(f"dco: {len(points)} points at {corner['corner']}")
    found, extra = dco_lib.frequencies(points, name="dco_map", detail=[(GAIN_BAND, 64)])
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    say(f"dco: ngspice used {used.ru_utime + used.ru_stime:.1f} s of CPU")

    # write the map
    with open(folder / "band_map.csv", "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(["band"] + [f"fine{fine}_ghz" for fine in FINE_CODES])
        for band in range(dco_lib.BANDS):
            writer.writerow([band] + [f"{found[(band, fine)] / 1e9:.6f}" for fine in FINE_CODES])

    # coverage and overlap
    low = min(found.values())
    high = max(found.values())
    overlaps = []
    for band in range(dco_lib.BANDS - 1):
        step = found[(band, 64)] - found[(band + 1, 64)]
        if step == 0:
            say(f"dco: bands {band} and {band + 1} coincide at fine 64")
            return 1
        shared = found[(band + 1, 127)] - found[(band, 0)]
        overlaps.append((100 * shared / step, band))
    overlap, worst = min(overlaps)
    say(f"dco: least overlap between bands {worst} and {worst + 1}")

    gain = (found[(GAIN_BAND, 127)] - found[(GAIN_BAND, 0)]) / 127
    point = extra["detail"][(GAIN_BAND, 64)]
    say(f"dco: band {GAIN_BAND} fine 64 at {found[(GAIN_BAND, 64)] / 1e9:.4f} GHz, "
        f"swing {point['low_v']:.3f} to {point['high_v']:.3f} V, common mode {point['cm_v']:.3f} V, "
        f"{point['current_ma']:.3f} mA")

    print(f"low_ghz = {low / 1e9:.4f}")
    print(f"high_ghz = {high / 1e9:.4f}")
    print(f"overlap_pct = {overlap:.2f}")
    print(f"k_mhz = {gain / 1e6:.4f}")
    print(f"cpu_min = {ngspice_run.cpu_minutes():.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ngspice_run.SimulationFailed, OSError) as error:
        say(f"dco: {error}")
        sys.exit(1)
