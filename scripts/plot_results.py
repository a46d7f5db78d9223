# Datasheet plots from bench runs
import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop_measure as measure  # noqa: E402

ERROR_BITS = [f"v(err{bit})" for bit in range(6, -1, -1)]
FINE_BITS = [f"v(xtop.fine{bit})" for bit in range(6, -1, -1)]


def tuning_curves(band_map, output, label):
    """Frequency against band at fine 0, 64 and 127."""
    rows = list(csv.DictReader(open(band_map)))
    if not rows:
        raise SystemExit(f"plot: {band_map} is empty")
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    bands = [int(row["band"]) for row in rows]
    for column in [name for name in rows[0] if name.endswith("_ghz")]:
        axes.plot(bands, [float(row[column]) for row in rows], marker=".", label=column[:-4].replace("fine", "fine "))
    axes.axhspan(1.0, 1.1, color="0.9", label="1.00 to 1.10 GHz")
    axes.set_xlabel("band")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"DCO band map, {label}")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


def lock_transient(loop_table, output, label, vdd):
    """Phase error and fine code at each reference cycle of the loop run."""
    table = measure.read_table(loop_table, ["v(xtop.ckr)", "v(lock)", *ERROR_BITS, *FINE_BITS])
    edges, flag, error = measure.lock_record(table, vdd, "v(xtop.ckr)", "v(lock)", ERROR_BITS)
    bits = [measure.logic_levels(table["time"], table[name], edges, vdd) for name in FINE_BITS]
    fine = np.zeros_like(bits[0])
    for bit in bits:
        fine = fine * 2 + bit
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.step(edges * 1e6, error, where="post", label="e (half LSB)")
    top.step(edges * 1e6, flag * 10, where="post", label="lock flag x 10")
    top.axhline(3, color="0.6", lw=0.8)
    top.axhline(-3, color="0.6", lw=0.8)
    top.set_ylabel("e")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(edges * 1e6, fine, where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("time (us)")
    bottom.grid(alpha=0.3)
    top.set_title(f"Loop from an 8 LSB step, {label}")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from bench run folders.")
    parser.add_argument("--band-map", help="band_map.csv of a dco bench run")
    parser.add_argument("--loop", help="loop.txt of a loop bench run")
    parser.add_argument("--label", required=True, help="run named in the titles")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    if arguments.band_map:
        tuning_curves(arguments.band_map, Path(arguments.out) / "dco_tuning.png", arguments.label)
    if arguments.loop:
        lock_transient(arguments.loop, Path(arguments.out) / "lock_transient.png", arguments.label, arguments.vdd)


if __name__ == "__main__":
    main()
