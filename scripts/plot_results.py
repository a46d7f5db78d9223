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
import model_lib  # noqa: E402
import pll  # noqa: E402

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


def lock_transient(loop_table, output, label, vdd, model_path=None):
    """Phase error, lock flag and fine code by reference cycle from the step, with the model's e beside them."""
    table = measure.read_table(loop_table, ["v(xtop.ckr)", "v(lock)", *ERROR_BITS, *FINE_BITS])
    edges, flag, error = measure.lock_record(table, vdd, "v(xtop.ckr)", "v(lock)", ERROR_BITS)
    bits = [measure.logic_levels(table["time"], table[name], edges, vdd) for name in FINE_BITS]
    fine = np.zeros_like(bits[0])
    for bit in bits:
        fine = fine * 2 + bit

    # count cycles from the pair that holds the step, whose e the next edge reads
    first = pll.MEASURED_EDGE + 1
    cycles = np.arange(len(edges) - first)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.step(cycles, error[first:], where="post", label="e, transistors (half LSB)")
    if model_path:
        record = model_lib.parse_record(Path(model_path).read_text())
        model_e = record.rows["e"][model_lib.MEASURED_EDGE:]
        top.step(np.arange(len(model_e)), model_e, where="post", linestyle="--", label="e, model")
    top.step(cycles, flag[first:] * 10, where="post", label="lock flag x 10")
    top.axhline(3, color="0.6", lw=0.8)
    top.axhline(-3, color="0.6", lw=0.8)
    top.set_xlim(0, cycles[-1])
    top.set_ylabel("e")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(cycles, fine[first:], where="post")
    bottom.set_ylabel("fine code")
    bottom.set_xlabel("reference cycles from the step")
    bottom.grid(alpha=0.3)
    top.set_title(f"Loop from an 8 LSB step, {label}")
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot: wrote {output}")


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from bench run folders.")
    parser.add_argument("--band-map", help="band_map.csv of a dco bench run")
    parser.add_argument("--loop", help="loop.txt of a loop bench run")
    parser.add_argument("--model", help="the model's step record of the same loop bench run (model/step_1.txt)")
    parser.add_argument("--label", required=True, help="run named in the titles")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    if arguments.band_map:
        tuning_curves(arguments.band_map, Path(arguments.out) / "dco_tuning.png", arguments.label)
    if arguments.loop:
        lock_transient(arguments.loop, Path(arguments.out) / "lock_transient.png", arguments.label, arguments.vdd,
                       arguments.model)


if __name__ == "__main__":
    main()
